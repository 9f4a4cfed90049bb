# pewlc: make runs the whole circuit at typical; make test is CI.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
JOBS       ?= $(shell nproc)
CELLS      := pewlc_xcp pewlc_dac pewlc_bank pewlc_det pewlc_cmp
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all whole netlists rtl test pytest signoff tools size sweep clean

all: whole

# --- tools: a make target fails plainly when one is missing --------------------------------
NEEDED := xschem ngspice iverilog vvp signoff $(PYTHON)
tools:
	@for t in $(NEEDED); do command -v $$t >/dev/null || { echo "error: $$t is not installed (see README, Tools)"; exit 1; }; done

# --- leaf cells: xschem schematics netlisted as subcircuits ---------------------------------
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# --- calibration logic: compiled for Icarus and d_cosim --------------------------------------
rtl: build/rtl/pewlc_cal_cosim.vvp
build/rtl/pewlc_cal_cosim.vvp: rtl/pewlc_cal.sv rtl/pewlc_cal_cosim.v | tools
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/pewlc_cal_cosim.v rtl/pewlc_cal.sv

# --- the whole circuit at typical ------------------------------------------------------------
whole: netlists rtl
	signoff sim signoff/pewlc.toml whole --corner tt

# --- CI ---------------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: tools netlists rtl pytest signoff
	@echo "== signoff/pending (open items)"; cat signoff/pending

# --- longer records, outside CI ---------------------------------------------------------------
size: netlists
	$(PYTHON) -m sizer --out runs/sizer --workers $(JOBS)

clean:
	rm -rf build
