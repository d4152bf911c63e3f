SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cases test conv signoff pending check results clean

all: netlists

netlists: $(NETLISTS)

# xschem reads PDK to pick its models, and fails now and then without a ~/.xschem folder.
# It exits 10 after a good batch netlist, so the subcircuit line is the real test.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1; \
	  rc=$$?; [ $$rc -eq 0 ] || [ $$rc -eq 10 ] || { cat $@.log; exit 1; }
	@grep -q '^\*\*\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

cases:
	tclsh tests/cases/gen.tcl

test:
	tclsh tests/all.tcl

# whole-circuit conversion at the typical corner
conv: netlists
	signoff sim signoff/germ.toml conv --corner tt

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: netlists test signoff pending

# README's results table from the last sign-off run
results:
	tclsh doc/results.tcl build/signoff/germ/spec signoff/germ.limits.toml README.md

clean:
	rm -rf build
