# FlexCode build, simulation and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists coder flow layout sim test check crossings plots clean

all: netlists coder layout flow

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

# the coder through the stock OpenROAD flow, and its routed netlist in kit cells for the power deck
flow: build/flow/rsd_coder.spice

build/flow/rsd_coder.spice: rtl/rsd_coder.sv $(wildcard flow/*)
	flow/run.sh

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

# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside
# CI. The figures are recorded in doc/corners.rst.
CROSSINGS := ff_lowv_hot,ss_lowv_hot,ss_cold_lowrc,ff_hot_highrc,ff_cold
CROSSING_BENCHES := array_dc switch_tran coder_cosim

# The agreement bench's static sweep also runs at the skewed processes (design review R27).
SKEWED := sf_cold,sf_hot,fs_cold,fs_hot

crossings: all
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/signoff/crossings.$$bench || exit 1; \
	done
	signoff sim benches/crossings.toml agreement --corner $(SKEWED) --out build/signoff/crossings.agreement

# the datasheet's plots from the last sign-off run of the macro
plots:
	$(PYTHON) doc/plots.py build/signoff/flexcode/spec

clean:
	rm -rf build

# the drawn source array from its Magic script, the leaf netlists that its LVS reads, and the bias
# and trim DAC that its bench feeds it from
layout: build/layout/source_array.gds build/xschem/unit_source.spice build/xschem/half_source.spice \
	build/layout/bias_trim.spice

build/layout/source_array.gds: layout/source_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

# xschem leaves the top cell's .subckt and .ends lines commented out
build/layout/bias_trim.spice: build/xschem/bias.spice build/xschem/trim_dac.spice
	@mkdir -p build/layout
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@
