# SNIPE build: Python environment, leaf-cell netlists, Verilog-A models, RTL for d_cosim
SHELL := /bin/bash
BUILD := build
CELLS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(CELLS))
VA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/osdi/%.osdi,$(VA))
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HOST_PYTHON := $(shell command -v python3)
VENV := $(abspath $(BUILD)/venv)
PYTHON := $(VENV)/bin/python3
# benches run as python3 from signoff, so the environment goes first on PATH; signoff starts
# every bench in the project's root
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := lib:model

.PHONY: all venv cells osdi rtl test yardstick check loop noise lock model temperature gain-grid detector-ratios spacing flow flow-bench clean

all: venv cells osdi rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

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

rtl: venv
	$(MAKE) -C rtl BUILD=$(abspath $(BUILD))/rtl

test: all
	$(PYTHON) -m pytest -q tests

# Every bench starts at once; the run pool of lib/snipe_bench.py holds their ngspice runs to the
# machine's cores; the loop's runs, the longest chains, take a free core first, then the model's.
SIGNOFF_JOBS := 32

# The fixed yardstick deck measures the machine, so that CPU figures of runs on different
# machines compare (SNIPE architecture, Run time); check runs it first, alone on the machine.
YARDSTICK := $(BUILD)/yardstick

yardstick: venv
	$(PYTHON) scripts/yardstick.py --out $(YARDSTICK)

check: all
	@$(MAKE) --no-print-directory yardstick
	@$(MAKE) --no-print-directory test
	@for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; done

loop: all
	$(PYTHON) benches/loop.py --corner tt --plot doc/plots/lock_transient.png

noise: all
	$(PYTHON) model/noise_budget.py --corner tt --plot doc/plots/phase_noise_tt.png

lock: all
	$(PYTHON) model/lock_time.py --corner tt --plot doc/plots/lock_time_tt.png

model: all
	$(PYTHON) benches/model.py --corner tt --jobs 2 --plot doc/plots/model_transfer_tt.png

# DCO at each corner's lock codes over -40 to 125 C, not a sign-off bench
temperature: all
	$(PYTHON) scripts/dco_temperature.py

# GAIN's reset word and the lock count over the loop model's grid, with the loop bench's own
# settling plan; prints the registers page's table (SNIPE registers, Acquisition gear)
gain-grid: venv
	PYTHONPATH=lib:model:benches $(PYTHON) scripts/gain_grid.py

# detector at every divide ratio at one corner, not a sign-off bench; every case runs past a
# failing one, and the table of cases ends the log
CORNER ?= ss
RATIOS ?= 8,9,10,11,12,13,14,15
RATIOS_LOG := $(BUILD)/work/detector-ratios/$(CORNER).log
detector-ratios: all
	@mkdir -p $(dir $(RATIOS_LOG))
	@$(PYTHON) benches/detector.py --corner $(CORNER) --folder detector-ratios --ratios $(RATIOS) \
	  > $(RATIOS_LOG) 2>&1; status=$$?; \
	  sed -n '/^cases, last race each:/,$$p' $(RATIOS_LOG); echo "log: $(RATIOS_LOG)"; exit $$status

# phase spacing at every corner and both wire settings, not a sign-off bench yet (README, Run
# time); each run's log ends with its figures
SPACING_LOGS := $(BUILD)/work/spacing-logs
spacing: all
	@mkdir -p $(SPACING_LOGS)
	@pids=(); for corner in tt ss ff; do for wscale in 1 2; do \
	  $(PYTHON) benches/spacing.py --corner $$corner --wscale $$wscale \
	    > $(SPACING_LOGS)/$$corner-w$$wscale.log 2>&1 & pids+=($$!); done; done; \
	  status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	  grep -H "_ps = \|_pct = \|failed" $(SPACING_LOGS)/*.log; exit $$status

# snipe_ctrl through the stock ORFS asap7 flow (flow/config.mk); everything it writes goes under
# FLOW_WORK. The flow bench runs it at four cores, which take no more CPU than one
# (snipe_ctrl datasheet, Flow).
FLOW_WORK ?= $(BUILD)/flow
NUM_CORES ?= 4
FLOW_TARGET ?=
flow:
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(FLOW_WORK)) FLOW_VARIANT=base NUM_CORES=$(NUM_CORES) $(FLOW_TARGET)

# the flow bench, not a sign-off bench yet (README, Run time): the flow from nothing, its
# figures and the routed power at TT
FLOW_BENCH_LOG := $(BUILD)/work/flow-bench.log
flow-bench: venv
	@mkdir -p $(BUILD)/work
	$(PYTHON) benches/flow.py $(BUILD)/work/flow-bench --cores $(NUM_CORES) > $(FLOW_BENCH_LOG) 2>&1; \
	  status=$$?; tail -n 20 $(FLOW_BENCH_LOG); echo "log: $(FLOW_BENCH_LOG)"; exit $$status

clean:
	rm -rf $(BUILD)
