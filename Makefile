# FlexCode build, simulation and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists coder sim test check clean

all: netlists coder

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

coder: build/coder/coder_cosim.vvp

build/coder/coder_cosim.vvp: rtl/rsd_coder.sv rtl/coder_cosim.sv
	@mkdir -p build/coder
	iverilog -g2012 -s coder_cosim -o $@ $^

# the whole macro plays the 52-code ramp at tt
sim: all
	signoff sim signoff/flexcode.toml ramp --corner tt
	@mkdir -p build
	cp build/signoff/flexcode.sim.ramp/spec/ramp/tt/ramp.png build/ramp.png
	@echo "plot: build/ramp.png"

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
