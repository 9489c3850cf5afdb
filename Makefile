SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := lentacal_bias lentacal_cg lentacal_cs lentacal_load
NETLISTS := $(CELLS:%=build/xschem/%.spice)
GDS := build/layout/lentacal_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlist layout rules sim bias crossings plots model linearity datasheet test tcltest signoff clean

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

layout: $(GDS)

$(GDS): layout/lentacal_core.tcl layout/bias_lines.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lentacal_core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout.log; exit 1; }

rules: layout
	tclsh layout/rules.tcl $(GDS)

sim: netlist layout
	signoff sim signoff/lentacal.toml rf tone startup --corner tt --samples 0
	@cat build/signoff/lentacal.sim.rf+tone+startup/spec/table.md

bias: netlist
	signoff sim signoff/lentacal.toml bias --corner tt --samples 0

crossings: netlist layout
	tclsh tcl/crossings.tcl

plots: layout
	tclsh layout/plot.tcl doc/plots/lentacal_core_layout.png 900

model:
	tclsh model/run.tcl

linearity: netlist layout
	tclsh tcl/linearity.tcl

datasheet: linearity
	tclsh tcl/datasheet.tcl

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: tcltest model rules signoff

clean:
	rm -rf build
