deliberately broken deck: an element with no model
v1 a 0 1
q1 a b c nosuchmodel
.control
op
wrdata never.txt v(a)
.endc
.end
