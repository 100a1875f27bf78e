# klocompander build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEM_HOME := $(abspath $(BUILD))/xschem-home

.PHONY: all netlists venv sim test signoff crossed clean

all: netlists venv

netlists: $(NETLISTS)

# Netlist one schematic with its .subckt line kept
# xschem needs a ~/.xschem folder, and several runs at once need the undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# Python for the measurements and plots
venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Transfer curves at tt, with their slopes, knees and a plot
sim: netlists venv
	@mkdir -p $(BUILD)/sim/transfer
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(BUILD)/sim/transfer/.spiceinit
	@echo "sim: transfer at tt (several minutes)"
	@cd $(BUILD)/sim/transfer && ngspice -b $(abspath benches/transfer.sp) > run.log 2>&1 \
	  || { tail -20 run.log; exit 1; }
	@grep "^transfer:" $(BUILD)/sim/transfer/run.log || true
	$(PYTHON) scripts/transfer.py --dir $(BUILD)/sim/transfer --plot doc/transfer.png

# Unit tests of the measurements, and a netlist of every schematic
test: netlists venv
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Sign-off of every configuration, less the limits and corners that they include
signoff: netlists venv
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Each block's shortest bench, the bandwidth and the transfer at the crossed corners, outside CI (25 to 37 minutes on 8 cores on 2026-12-21)
CROSSED := ss_cold_1v89,ss_hot_1v89,ff_hot_1v71,ff_cold_1v71,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh
crossed: netlists venv
	signoff sim benches/crossed.toml slices headroom loop startup ac transfer --corner $(CROSSED) --out $(BUILD)/crossed
	@echo "crossed: table in $(BUILD)/crossed/spec/table.md"

clean:
	rm -rf $(BUILD)
