PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: all rtl sim test pytest signoff pending clean
.PHONY: layout layout-png extract

all: rtl

build/sar.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -s sar_cosim -o $@ $(RTL)

rtl: build/sar.vvp

sim: rtl
	signoff sim signoff/rank_product.toml grid --corner tt_1v80_27c

pytest: rtl
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: rows, cells and faults not yet met or built ----"
	@cat signoff/pending

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > magic.log 2>&1
	test -s build/layout/core.gds

# the drawn core's extraction with its fingers merged, which the models
# configuration's benches simulate
extract: layout
	signoff extract signoff/core.toml core
	python3 layout/merge_extracted.py build/extracted/core.spice build/extracted/core_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png

signoff: rtl pending layout extract
	@set -e; for c in $(CONFIGS); do echo "==== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# (make -j3 crossings); a run's printed figures are left in build/crossings/BENCH.CORNER.txt
CROSS_CONFIG := signoff/crossings/crossings.toml
CROSS_CORNERS := ss_1v62_0c ff_1v62_85c ss_1v62_0c_rclow ff_1v98_85c_rchigh ss_1v98_85c
CROSS_BENCHES := startup loop op ac dac mux vi comp calnoise cal
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b).$(c).txt))

.PHONY: crossings
crossings: $(CROSS_RUNS)
	@cat $(CROSS_RUNS)

.SECONDEXPANSION:
build/crossings/%.txt: $(CROSS_CONFIG) benches/$$(word 1,$$(subst ., ,$$*)).sp \
  $(wildcard cells/*.spice benches/*.spice benches/*.py) | rtl
	@mkdir -p build/crossings
	/usr/bin/time -f "cpu %U s user, %S s system" -o $@.cpu signoff sim $(CROSS_CONFIG) \
	  $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 \
	  --out build/crossings/$* > $@.log 2>&1; echo "exit status $$?" >> $@.log
	cat $@.cpu >> $@.log; rm -f $@.cpu
	mv $@.log $@

# the comparator's residual by bisection to 10 uV, every corner and mismatch sample, outside CI
# (doc/comp_sweep.md); CI's comp bench takes a secant search instead
.PHONY: comp-sweep
comp-sweep:
	/usr/bin/time -f "cpu %U s user, %S s system" signoff sim signoff/rank_product.toml comp \
	  --at sweep=1 -j 3 --out build/comp_sweep
	@grep -H '^case' build/comp_sweep/spec/comp/*/run.log
