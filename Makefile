SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
VDDH ?=
TEMP ?=
comma := ,
empty :=
space := $(empty) $(empty)
AT := $(subst $(space),$(comma),$(strip $(if $(VDD),vdd=$(VDD)) $(if $(VDDH),vddh=$(VDDH)) $(if $(TEMP),temp=$(TEMP))))

.PHONY: all netlist sim check-scripts signoff test clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The whole macro at one point: the pulses bench, search included.
sim: netlist
	signoff sim signoff/sictap.toml pulses --corner $(CORNER) $(if $(AT),--at $(AT))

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
