read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(NETLIST_FILE)
link_design sar
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)

# constraints complete
sta::with_output_to_variable unchecked { check_setup -verbose }
if { [string trim $unchecked] ne "" } {
  puts $unchecked
  error "check_setup reports unconstrained or unclocked logic"
}

# parasitics on every loaded net
# Drivers whose net has no load (unused half-adder sums, tie and dummy clock-load outputs) carry
# no wire, so OpenSTA lists them as unannotated. Any other unannotated driver stops the run.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set driver [get_pins -quiet $name]
  if { $driver eq "" } {
    set driver [get_ports -quiet $name]
  }
  if { $driver eq "" } {
    error "unannotated driver $name not found in the netlist"
  }
  # an unconnected pin gives the net NULL
  set net [get_nets -quiet -of_objects $driver]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { $loads > 0 } {
    error "net of $name has $loads loads but no parasitics"
  }
}

# timing
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
