SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
COSIM := build/cosim/fumsine_cal_cosim.so

.PHONY: all setup cosim sine20 layout extract array-plot test test-cases test-logic signoff clean

all: sine20

# distribution packages that the plots and scripts use, installed where
# missing so that a fresh machine needs no other step
SETUP_PACKAGES := gnuplot:gnuplot-nox tclsh:tcl

setup:
	@missing=""; for pair in $(SETUP_PACKAGES); do \
	    command -v $${pair%%:*} >/dev/null 2>&1 || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	    if [ "$$(id -u)" -ne 0 ]; then sudo=sudo; else sudo=""; fi; \
	    $$sudo apt-get update -q && $$sudo apt-get install -y -q $$missing \
	        || { echo "setup: could not install$$missing"; exit 1; }; \
	fi

# calibration logic for d_cosim
cosim: $(COSIM)

# vlnggen names its output after a .v source and returns 0 on a failed
# build, so the library is renamed and its presence is the test.
$(COSIM): rtl/fumsine_cal.sv rtl/fumsine_cal_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --x-initial-edge --top-module fumsine_cal_cosim \
	    $(abspath rtl/fumsine_cal.sv) $(abspath rtl/fumsine_cal_cosim.sv) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "cosim: no library built"; exit 1; }
	mv build/cosim/.so $@

# main job: typical 20 MHz run and its plot
sine20: setup $(COSIM) extract
	signoff sim signoff/fumsine.toml sine20 --corner tt --samples 0 --out build/signoff/main
	tclsh doc/plots/sine20.tcl build/signoff/main/spec/sine20/tt doc/sine20_tt.png "make, signoff sim sine20 --corner tt, schematic with the extracted array"

# drawn array, from the kit's device generators
layout: build/layout/fumsine_array.gds

build/layout/fumsine_array.gds: layout/fumsine_array.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(abspath layout/fumsine_array.tcl) < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# the array as the whole-circuit benches simulate it
extract: build/extracted/fumsine_array_sim.spice

build/extracted/fumsine_array_sim.spice: build/layout/fumsine_array.gds layout/reduce.tcl
	signoff extract signoff/fumsine_array.toml fumsine_array
	tclsh layout/reduce.tcl build/extracted/fumsine_array.spice $@ 3 2.5

# picture of the drawn array for the docs
array-plot: layout
	klayout -zz -r doc/plots/array_layout.py -rd gds=build/layout/fumsine_array.gds \
	    -rd png=doc/array_layout.png -rd run="make array-plot, commit $$(git rev-parse --short HEAD)"

test: setup $(COSIM) test-cases test-logic signoff

test-cases:
	tclsh tests/run_cases.tcl
	tclsh tests/run_reduce.tcl

# calibration logic benches: Icarus at several step counts, then the
# default logic under Verilator with the co-simulation's flags
LOGIC_STEPS := 6,3 6,2 3,1 0,3 8,4
LOGIC_RTL := rtl/fumsine_cal.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

test-logic:
	@mkdir -p build/logic
	@status=0; \
	for steps in $(LOGIC_STEPS); do \
	    settle=$${steps%,*}; per_bit=$${steps#*,}; \
	    bench=build/logic/fumsine_cal_tb_$${settle}_$${per_bit}.vvp; \
	    echo "icarus fumsine_cal_tb SETTLE_STEPS=$$settle STEPS_PER_BIT=$$per_bit"; \
	    $(IVERILOG) -o $$bench -P fumsine_cal_tb.SETTLE_STEPS=$$settle -P fumsine_cal_tb.STEPS_PER_BIT=$$per_bit \
	        $(LOGIC_RTL) tests/logic/fumsine_cal_tb.sv && vvp -n $$bench || status=1; \
	done; \
	echo "icarus fumsine_cal_cosim_tb"; \
	$(IVERILOG) -o build/logic/fumsine_cal_cosim_tb.vvp $(LOGIC_RTL) rtl/fumsine_cal_cosim.sv \
	    tests/logic/fumsine_cal_cosim_tb.sv && vvp -n build/logic/fumsine_cal_cosim_tb.vvp || status=1; \
	echo "verilator fumsine_cal_tb"; \
	rm -rf build/logic/verilator; \
	verilator --binary --timing --x-initial-edge -Wno-ZERODLY -Wno-TIMESCALEMOD --top-module fumsine_cal_tb \
	    -Mdir build/logic/verilator $(LOGIC_RTL) tests/logic/fumsine_cal_tb.sv > build/logic/verilator.log 2>&1 \
	    || { cat build/logic/verilator.log; status=1; }; \
	test -x build/logic/verilator/Vfumsine_cal_tb && build/logic/verilator/Vfumsine_cal_tb || status=1; \
	exit $$status

signoff: $(COSIM) layout extract
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
