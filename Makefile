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

# both drawn cores, the analog core around them, the current core's ground-drop check, and the leaf
# netlists that their LVS reads
layout: build/layout/source_array.gds build/layout/vss_drop.txt build/layout/vss_drop_core.txt build/xschem/unit_source.spice \
	build/xschem/half_source.spice build/layout/bias.spice build/layout/trim_dac.spice \
	build/layout/switch_core.gds build/layout/flexcode_core.gds $(filter build/xschem/switch_%,$(NETLISTS))

# every drawn cell from its Magic script; the kit's buffers and tap cells come from the kit's layouts
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

build/layout/flexcode_core.gds: build/layout/source_array.gds build/layout/switch_core.gds

build/layout/vss_drop.txt: layout/vss_drop.py layout/source_array.tcl build/layout/source_array.gds
	$(PYTHON) layout/vss_drop.py layout/source_array.tcl > $@ || { cat $@; rm -f $@; exit 1; }
	@cat $@

# the same drop fed through the analog core's metal5 band from its vss pin
build/layout/vss_drop_core.txt: layout/vss_drop.py layout/source_array.tcl layout/flexcode_core.tcl build/layout/flexcode_core.gds
	$(PYTHON) layout/vss_drop.py layout/source_array.tcl layout/flexcode_core.tcl > $@ || { cat $@; rm -f $@; exit 1; }
	@cat $@

# xschem leaves the top cell's .subckt and .ends lines commented out
build/layout/bias.spice build/layout/trim_dac.spice: build/layout/%.spice: build/xschem/%.spice
	@mkdir -p build/layout
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# The switching core's bench includes the array's extraction as a plain subcircuit, because benches
# share no results. The rule stays out of make layout, since signoff extract refuses a layout that
# fails LVS and a layout fault's build must succeed for the lvs check to catch it.
all: build/extracted/source_array.spice

build/extracted/source_array.spice: build/layout/source_array.gds spice/source_array.spice signoff/source_array.toml \
	build/layout/bias.spice build/layout/trim_dac.spice $(NETLISTS)
	@rm -f $@
	signoff extract signoff/source_array.toml source_array --out build/signoff/extract.source_array
	@test -s $@
