# Zampt build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(wildcard cells/*.sch))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists clock layout channel test signoff crossings clean

all: netlists

# Install Tcl and tcllib where they are missing
deps:
	@echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib >/dev/null; }

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# Write the hub clock out edge by edge
clock:
	tclsh scripts/clock_wave.tcl

# Draw the core
layout: netlists build/layout/zampt_core.gds

build/layout/zampt_core.gds: layout/zampt_core.py netlist/zampt_core.spice build/xschem/zampt_ota.spice build/xschem/zampt_sc.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/zampt_core.py

# Run the channel bench at the typical corner
channel: deps netlists
	signoff sim signoff/zampt.toml channel --corner typical

# Run the Tcl test suites
test: deps
	tclsh tests/all.tcl

# Run the whole sign-off on every configuration
signoff: deps netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run the shortest benches at the crossings of the corners, outside CI
crossings: deps netlists
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
