SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := $(basename $(notdir $(wildcard layout/germ_*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

.PHONY: all netlists layouts pictures plots datasheet cases model test conv two_tone signoff pending check results clean

all: netlists layouts

netlists: $(NETLISTS)

# xschem reads PDK to pick its models, and fails now and then without a ~/.xschem folder.
# It exits 10 after a good batch netlist, so the subcircuit line is the real test.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1; \
	  rc=$$?; [ $$rc -eq 0 ] || [ $$rc -eq 10 ] || { cat $@.log; exit 1; }
	@grep -q '^\*\*\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

layouts: $(LAYOUTS)

# the kit's npn13G2 PCell at a given Nx, read by the layout scripts
build/layout/npn13g2_nx%.gds: layout/kitcell.py
	@mkdir -p $(@D)
	klayout -b -r $< -rd device=npn13G2 -rd params=Nx=$* -rd name=npn13g2_nx$* -rd out=$@ > $@.log 2>&1 || { cat $@.log; exit 1; }

# one Magic script a drawn block, run from the repository's root; it writes build/layout/BLOCK.gds
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/kitcell.py build/layout/npn13g2_nx3.gds
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no layout in $@"; exit 1; }

# pictures of the drawn blocks for the datasheet, committed
pictures: $(LAYOUTS)
	@mkdir -p doc/img
	for block in $(BLOCKS); do klayout -b -r doc/layout_png.py -rd gds=build/layout/$$block.gds -rd out=doc/img/$$block.png || exit 1; done

cases:
	tclsh tests/cases/gen.tcl

# behavioural mixer for ngspice, built for a generic CPU so the library runs on any host
model: build/model/germ_mix.osdi

build/model/germ_mix.osdi: model/germ_mix.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $< > $@.log 2>&1 || { cat $@.log; exit 1; }

# bench device that bounds the time step while the carriers run
build/bench/step_limit.osdi: bench/step_limit.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $< > $@.log 2>&1 || { cat $@.log; exit 1; }

test: build/model/germ_mix.osdi
	tclsh tests/all.tcl

# whole-circuit conversion at the typical corner, one run without the mismatch samples
conv: netlists layouts build/bench/step_limit.osdi
	signoff sim signoff/germ.toml conv --corner tt --samples 0

# two-tone intercept of the transistors at code 0 and tt, too long for CI (doc/model.rst)
two_tone: netlists layouts
	signoff sim bench/longer.toml two_tone --corner tt --out build/longer

signoff: netlists layouts build/model/germ_mix.osdi build/bench/step_limit.osdi
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: netlists layouts test signoff pending

# datasheet plots and tables from the last sign-off run, committed
plots:
	@mkdir -p doc/img
	tclsh doc/plots.tcl build/signoff/germ/spec doc/img

datasheet:
	tclsh doc/datasheet.tcl build/signoff doc/datasheet.rst "$(RUN)"

# README's results table from the last sign-off run
results:
	tclsh doc/results.tcl build/signoff/germ/spec README.md signoff/germ.limits.toml signoff/germ.toml

clean:
	rm -rf build
