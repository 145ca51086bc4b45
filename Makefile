# SNIPE build: leaf-cell netlists, Verilog-A models, RTL for d_cosim
SHELL := /bin/bash
BUILD := build
CELLS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(CELLS))
VA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/osdi/%.osdi,$(VA))
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells osdi rtl test check loop clean

all: cells osdi rtl

cells: $(CELL_NETLISTS)

# xschem wants a writable ~/.xschem, and undo in memory when several run at once
$(BUILD)/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/symbols/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile cells/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory; set lvs_netlist 1' -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

osdi: $(OSDI)

$(BUILD)/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

rtl:
	$(MAKE) -C rtl BUILD=$(abspath $(BUILD))/rtl

test: all
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

loop: all
	python3 scripts/loop.py --corner tt --plot doc/plots/lock_transient.png

clean:
	rm -rf $(BUILD)
