# Humtri build and benches
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))
CORNER ?= typ
SIGNOFF_CONFIG := signoff/humtri.toml

.PHONY: all netlists clean

all: netlists

# NETLISTS
# xschem needs its own folder under HOME, and a private undo store when several run at once.
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

clean:
	rm -rf build

# BLOCK BENCHES
# make bench-preamp CORNER=slow prints what the block bench measures at one corner.
bench-%: netlists
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)
