# lentacal: build the netlists, run the amplifier at typical, run the tests.
#   make netlist   xschem netlists of the leaf cells into build/xschem/
#   make sim       the whole amplifier at typical: every bench, its table printed
#   make bias      the bias generator alone at typical (benches/bias.sp), outside signoff
#   make test      the Tcl tests, then signoff run on each configuration in signoff/

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lentacal_bias lentacal_cg lentacal_cs lentacal_load
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: netlist sim bias test tcltest signoff clean

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

sim: netlist
	signoff sim signoff/lentacal.toml rf tone startup --corner tt --samples 0
	@cat build/signoff/lentacal.sim.rf+tone+startup/spec/table.md

bias: netlist
	@mkdir -p build/bias
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bias/
	cd build/bias && ngspice -b ../../benches/bias.sp > bias.log 2>&1 || { tail -20 bias.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' build/bias/bias.log

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: tcltest signoff

clean:
	rm -rf build
