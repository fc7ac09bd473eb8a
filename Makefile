PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: all rtl sim test pytest signoff pending clean
.PHONY: layout layout-png extract model

all: rtl

build/sar.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -s sar_cosim -o $@ $(RTL)

rtl: build/sar.vvp

sim: rtl extract
	signoff sim signoff/rank_product.toml grid --corner tt_1v80_27c

pytest: rtl model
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

signoff: rtl model pending layout extract
	@set -e; for c in $(CONFIGS); do echo "==== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# (make -j3 crossings); a run's printed figures are left in build/crossings/BENCH.CORNER.txt
CROSS_CONFIG := signoff/crossings/crossings.toml
CROSS_CORNERS := ss_1v62_0c ff_1v62_85c ss_1v62_0c_rclow ff_1v98_85c_rchigh ss_1v98_85c
CROSS_BENCHES := startup loop op ac dac mux vi comp calnoise settle cal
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
comp-sweep: rtl extract
	/usr/bin/time -f "cpu %U s user, %S s system" signoff sim signoff/rank_product.toml comp \
	  --at sweep=1 -j 3 --out build/comp_sweep
	@grep -H '^case' build/comp_sweep/spec/comp/*/run.log

# the Verilog-A model, compiled by OpenVAF for ngspice (the model bench loads it)
build/model/rank_product.osdi: model/rank_product.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/rank_product.osdi

# the search logic through the kit's stock OpenROAD flow (sky130hd), synthesis to detailed
# route, into build/flow/; prints the route violations and the worst slow and fast slacks
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py

# the datasheet's curves: a calibration at tt, the Y response and the scale factor's drift at
# the three corners, each run without mismatch, then doc/*.png by doc/datasheet_plots.py
# (matplotlib in a venv of its own)
DS_RUNS := build/datasheet/cal/tt_1v80_27c \
  $(foreach c,tt_1v80_27c ss_1v62_0c ff_1v98_85c,build/datasheet/ac/$(c) build/datasheet/drift/$(c))

.PHONY: datasheet-plots
datasheet-plots: rtl extract build/plot-venv/bin/python
	@set -e; for r in $(DS_RUNS); do \
	  bench=$$(basename $$(dirname $$r)); corner=$$(basename $$r); \
	  echo "signoff sim $$bench --corner $$corner"; mkdir -p $$(dirname $$r); \
	  signoff sim signoff/rank_product.toml $$bench --corner $$corner --samples 0 --out $$r > $$r.log 2>&1 \
	    || { cat $$r.log; exit 1; }; \
	done
	build/plot-venv/bin/python doc/datasheet_plots.py build/datasheet doc

build/plot-venv/bin/python:
	python3 -m venv build/plot-venv
	build/plot-venv/bin/python -m pip install -q --disable-pip-version-check matplotlib==3.11.2 numpy==2.4.6

# records of the model too long for CI: crossplots, a long spectrum and calibration
# over offset draws, into doc/model_records.md and its plots
MODEL_RECORD_CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_85c

.PHONY: model-records
model-records: model rtl extract
	@set -e; for c in $(MODEL_RECORD_CORNERS); do \
	  signoff sim signoff/rank_product.toml model --corner $$c --samples 0 --out build/model_records/$$c; \
	done
	python3 benches/model_records.py build/model_records $(MODEL_RECORD_CORNERS)

# the comparator's response to a step at its input at both decision timings, outside CI: its
# noise bandwidth against calnoise's two poles and the benches' held noise source
# (doc/comp_noise.md)
.PHONY: comp-noise
comp-noise:
	/usr/bin/time -f "cpu %U s user, %S s system" signoff sim signoff/records/comp_noise.toml \
	  comp_step --at y=0,1 -j 3 --out build/comp_noise
