# rank_product -- build, main simulation and tests.
#   make rtl    compile the search logic for ngspice's d_cosim (build/sar.vvp)
#   make sim    the main job: the grid bench at the typical corner, its figures
#   make test   pytest, then `signoff run` on every configuration in signoff/
# signoff is a tool the project needs (see README); only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: all rtl sim test pytest signoff pending clean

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

signoff: rtl pending
	@set -e; for c in $(CONFIGS); do echo "==== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
