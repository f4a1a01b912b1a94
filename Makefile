SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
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

.PHONY: all netlist sim mc layout drc lvs pex check-scripts signoff test clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The whole macro at one point: the pulses bench, search included. CORNER is a
# process (tt, ss, ff) or a corner's name; VDD, VDDH and TEMP move the point.
sim: netlist
	tclsh scripts/targets.tcl sim "$(CORNER)" "$(VDD)" "$(VDDH)" "$(TEMP)"

# One block's bench over mismatch samples drawn from SEED, with each sample's
# figures and their spread.
mc: netlist
	tclsh scripts/targets.tcl mc "$(BLOCK)" "$(SEED)" "$(SAMPLES)" "$(CORNER)"

# phasegen is not drawn yet, so these stop with the reason (signoff/pending,
# phasegen_layout).
layout drc lvs pex:
	@echo "make $@: phasegen (the ring and its six shifters) is not drawn yet; layout/phasegen.tcl and signoff/phasegen.toml do not exist (signoff/pending: phasegen_layout)" >&2
	@exit 1

check-scripts:
	tclsh tests/run.tcl

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: netlist check-scripts signoff

clean:
	rm -rf build
