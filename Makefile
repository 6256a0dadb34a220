SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias gm_vco vco prescale pd_csd cp gmz loopfilter pass divider lshift_up lshift_dn cload mode
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard ip/xschem/*.sch ip/xschem/*.sym)
CONFIG := signoff/buktick.toml

.PHONY: all netlists rtl rtl-reset tests regulator signoff check clean

all: netlists rtl

# leaf netlists
netlists: $(NETLISTS)

build/xschem/%.spice: ip/xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd ip/xschem && xschem -n -s -q -x --no_x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch > /dev/null
	@grep -q '^\*\*\.subckt $* ' $@

# test-mode logic for d_cosim; the vvp must hold tm_logic alone, because ivlng binds the first
# top-level module's ports
rtl: build/rtl/tm_logic.vvp

build/rtl/tm_logic.vvp: ip/rtl/tm_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tm_logic -o $@ $<

build/rtl/tm_logic_reset_tb.vvp: ip/rtl/tm_logic.sv tests/rtl/tm_logic_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tm_logic_reset_tb -o $@ $^

rtl-reset: build/rtl/tm_logic_reset_tb.vvp
	vvp -n $< | tee build/rtl/reset.log
	@grep -q '^reset_unknown = 0$$' build/rtl/reset.log

# the regulator at typical, with its wake-up and load-step plots
regulator: all
	signoff sim $(CONFIG) dc --corner typical
	signoff sim $(CONFIG) wake --corner typical
	signoff sim $(CONFIG) loadstep --corner typical
	tclsh benches/plot.tcl build/plots

# tests of the project's own measurement code and logic
tests: all rtl-reset
	tclsh tests/window/run.tcl
	tclsh tests/post/run.tcl

signoff: all
	signoff run $(CONFIG)

check: tests signoff

clean:
	rm -rf build
