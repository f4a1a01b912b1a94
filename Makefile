SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
VDDH ?=
TEMP ?=
BLOCK ?= ring
SEED ?= 1
SAMPLES ?= 10

.PHONY: all netlist sim mc layout drc lvs pex trim datasheet check-scripts signoff test clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The trim logic as the kit's standard cells, for the standby bench.
netlist: build/logic/sictap_trim.spice

build/logic/sictap_trim.spice: rtl/sictap_trim.sv scripts/logic_netlist.tcl
	tclsh scripts/logic_netlist.tcl $@

# The trim logic through the stock OpenROAD flow, products in build/flow.
.PHONY: flow
flow:
	tclsh benches/flow.tcl

# The whole macro at one point: the pulses bench, search included. CORNER is a
# process (tt, ss, ff) or a corner's name; VDD, VDDH and TEMP move the point.
sim: netlist layout
	tclsh scripts/targets.tcl sim "$(CORNER)" "$(VDD)" "$(VDDH)" "$(TEMP)"

# One block's bench over mismatch samples drawn from SEED, with each sample's
# figures and their spread.
mc: netlist layout
	tclsh scripts/targets.tcl mc "$(BLOCK)" "$(SEED)" "$(SAMPLES)" "$(CORNER)"

# phasegen (the ring and its six shifters) drawn by Magic, then signoff's checks of
# the drawn core alone.
layout: build/layout/phasegen.mag

build/layout/phasegen.mag: layout/phasegen.tcl layout/stage.tcl layout/lvlshift.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/phasegen.tcl > magic.log 2>&1 </dev/null
	@grep -q "^phasegen bounding box" $(@D)/magic.log || { tail -20 $(@D)/magic.log; echo "Magic did not finish phasegen"; exit 1; }
	@grep "^phasegen bounding box" $(@D)/magic.log

# The layout picture in doc/ is made from the GDS that Magic writes beside the cell.
doc/phasegen.png: build/layout/phasegen.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/phasegen.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

drc lvs pex: netlist layout
	signoff run signoff/phasegen.toml --only $@

# The trim search and the reset test in Icarus, around the real-number model.
trim:
	signoff sim signoff/sictap.toml logic --out build/trim

# doc/datasheet.md and its plots, from the last signoff run in build/signoff.
datasheet: netlist
	tclsh scripts/datasheet.tcl

check-scripts:
	tclsh tests/run.tcl

signoff: netlist layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: netlist layout check-scripts signoff

clean:
	rm -rf build
