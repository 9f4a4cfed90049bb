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

.PHONY: all whole top netlists layout layout-png extracted standin rtl model test pytest signoff tools size sizer-bench sweep records model-cal budget budget-trip fault-model datasheet-png clean rc corners
comma := ,

all: whole

# --- tools: a make target fails plainly when one is missing --------------------------------
NEEDED := xschem ngspice magic netgen iverilog vvp openvaf signoff $(PYTHON)
tools:
	@for t in $(NEEDED); do command -v $$t >/dev/null || { echo "error: $$t is not installed (see README, Tools)"; exit 1; }; done

# --- leaf cells: xschem schematics netlisted as subcircuits ---------------------------------
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# --- drawn blocks: one Magic Tcl script a block, run in build/layout ------------------------
# Each script places the kit's generated devices, wires them by hand and writes CELL.gds (and its
# .mag files) into the folder it runs in; nothing under build/ is committed.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl | tools
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "error: layout/$*.tcl wrote no build/layout/$*.gds (see build/layout/$*.log)"; exit 1; }

# The drawn blocks' extracted netlists for the whole-circuit benches: `signoff extract` (Magic,
# capacitance only, with its LVS match) writes build/extracted/CELL.spice, and
# spice/merge_parallel.py writes its identical parallel fingers as one instance with m into
# build/merged/CELL.spice, which signoff/pewlc.toml and pewlc_crossings.toml simulate.
DRAWN      := pewlc_xcp pewlc_dac pewlc_bank
MERGED     := $(DRAWN:%=build/merged/%.spice)
extracted: $(MERGED)
build/merged/%.spice: build/layout/%.gds build/xschem/%.spice spice/merge_parallel.py signoff/%.toml
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* >build/merged/$*.extract.log 2>&1 || { cat build/merged/$*.extract.log; exit 1; }
	@grep -q '^wrote build/extracted/$*.spice' build/merged/$*.extract.log || { cat build/merged/$*.extract.log; echo "error: signoff extract wrote no build/extracted/$*.spice"; exit 1; }
	$(PYTHON) spice/merge_parallel.py build/extracted/$*.spice $@

# The trunks' resistance from each coil terminal (the top cell's OUTP and OUTN on the pair's
# trunks) to the points that layout/pewlc.tcl names, from the top cell's GDS at the kit's high
# sheet and via values (runs/rc/trunk_geometry.py), both sides: build/top/trunks.txt.
build/top/trunks.txt: build/layout/pewlc.gds runs/rc/trunk_geometry.py
	@mkdir -p build/top
	targets=$$(sed 's/^/--target=/' build/layout/pewlc_trunk_targets.txt) && \
	  { OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) runs/rc/trunk_geometry.py --gds $< --cell pewlc --terminal OUTP $$targets --pitch 0.2 >$@.outp 2>&1 & \
	    OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) runs/rc/trunk_geometry.py --gds $< --cell pewlc --terminal OUTN --mirror $$targets --pitch 0.2 >$@.outn 2>&1; \
	    n=$$?; wait $$! && [ $$n -eq 0 ]; } || { cat $@.outp $@.outn; exit 1; }
	@cat $@.outp $@.outn >$@; rm -f $@.outp $@.outn; grep 'ohm (' $@
# the largest figure over both sides at a target: $(call trunk,NAME)
trunk = $$(awk '/^trunk_geometry: $(1) / { for (i = 1; i < NF; i++) if ($$(i + 1) == "ohm") v = $$i; if (v + 0 > m) m = v + 0; n++ } END { if (n != 2) exit 1; print m }' build/top/trunks.txt)

# The pair and the bank with their drawn series resistances (signoff/pewlc_loss.toml): the fixed
# capacitance's gate and well paths (runs/rc/geometry.py), each bank unit's switch path
# (runs/rc/bank_geometry.py), both from the GDS, and the pair's gate poly, all at the kit's high
# sheet and contact values; the pair behind its trunk's drawn resistance to the PMOS pair's bus,
# the bank behind the trunk's to its port (build/top/trunks.txt).
KIT_HIGH   := $(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
standin: build/standin/pewlc_xcp.spice build/standin/pewlc_bank.spice
build/standin/pewlc_xcp.spice: build/merged/pewlc_xcp.spice build/layout/pewlc_xcp.gds spice/standin.py runs/rc/geometry.py build/top/trunks.txt
	@mkdir -p build/standin
	cf=$$($(PYTHON_EXE) runs/rc/geometry.py --series high) && \
	  gate=$$(awk -F= '/^\+ rp1=/ {s = $$2} /^\+ rcp1=/ {c = $$2} END {print s "," c}' $(KIT_HIGH)) && \
	  trunk=$(call trunk,pair_pmos_bus) && \
	  $(PYTHON) spice/standin.py xcp $< $@ --trunk $$trunk --cf $$cf --gate $$gate
build/standin/pewlc_bank.spice: build/merged/pewlc_bank.spice build/layout/pewlc_bank.gds spice/standin.py runs/rc/bank_geometry.py build/top/trunks.txt
	@mkdir -p build/standin
	unit=$$($(PYTHON_EXE) runs/rc/bank_geometry.py --series high) && \
	  trunk=$(call trunk,bank_port) && \
	  $(PYTHON) spice/standin.py bank $< $@ --trunk $$trunk --unit $$unit

# The top cell places and wires the five leaves (layout/pewlc.tcl) and writes its LEF abstract
# (build/layout/pewlc.lef) and the leaves as placed without its wiring (pewlc_placed.gds).
# The benches simulate its own wiring around the leaves: Magic's hierarchical extraction of the
# wired top less that of the bare placement (spice/top_wiring.tcl), as capacitors on the macro's
# nets (spice/top_wiring.py), in build/top/pewlc.spice. signoff/pewlc_top.toml judges the top
# cell flat against spice/pewlc.spice above the leaves' schematics (build/top/pewlc_lvs.spice).
LEAF_GDS   := $(CELLS:%=build/layout/%.gds)
build/layout/pewlc.gds: $(LEAF_GDS)
top: build/top/pewlc.spice build/top/pewlc_lvs.spice
build/top/pewlc.spice: build/layout/pewlc.gds spice/top_wiring.tcl spice/top_wiring.py spice/pewlc.spice $(NETLISTS)
	@mkdir -p build/top
	cd build/top && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/spice/top_wiring.tcl </dev/null >extract.log 2>&1
	@test -s build/top/pewlc.hier.spice -a -s build/top/pewlc_placed.hier.spice || { echo "error: Magic wrote no hierarchical netlist (see build/top/extract.log)"; exit 1; }
	$(PYTHON) spice/top_wiring.py build/top/pewlc.hier.spice build/top/pewlc_placed.hier.spice spice/pewlc.spice $(NETLISTS) -o $@ >build/top/wiring.txt 2>&1 || { cat build/top/wiring.txt; rm -f $@; exit 1; }
	@grep '^wiring: net OUT' build/top/wiring.txt
build/top/pewlc_lvs.spice: spice/pewlc.spice $(NETLISTS)
	@mkdir -p build/top
	cat $(NETLISTS) spice/pewlc.spice > $@

# The committed pictures of the layouts (docs/layout/*.png), from the GDS by KLayout.
layout-png: layout
	@for g in $(LAYOUTS); do $(PYTHON_EXE) docs/layout/render.py $$g docs/layout/$$(basename $$g .gds).png 800 || exit 1; done

# --- calibration logic: compiled for Icarus and d_cosim --------------------------------------
rtl: build/rtl/pewlc_cal_cosim.vvp
build/rtl/pewlc_cal_cosim.vvp: rtl/pewlc_cal.sv rtl/pewlc_cal_cosim.v | tools
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/pewlc_cal_cosim.v rtl/pewlc_cal.sv

# --- the Verilog-A model of the VCO, compiled by OpenVAF for ngspice -------------------------
model: build/model/pewlc_vco.osdi
build/model/pewlc_vco.osdi: model/pewlc_vco.va | tools
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@ (see build/model/openvaf.log)"; exit 1; }

# --- the whole circuit at typical ------------------------------------------------------------
whole: netlists layout extracted top rtl model
	signoff sim signoff/pewlc.toml whole --corner tt

# --- CI ---------------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extracted top standin rtl model
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; t0=$$SECONDS; signoff run $$c || rc=1; \
	  echo "== signoff run $$c: $$((SECONDS - t0)) s"; done; exit $$rc

test: tools netlists layout extracted top standin rtl model pytest signoff
	@echo "== signoff/pending (open items)"; cat signoff/pending

# --- longer records, outside CI ---------------------------------------------------------------
# SIZER_OUT and SIZER_ARGS choose the record's folder and extra options (README, Sizer).
SIZER_OUT  ?= $(CURDIR)/runs/sizer
SIZER_ARGS ?=
size: netlists
	$(PYTHON) -m sizer --out $(SIZER_OUT) --workers $(JOBS) $(SIZER_ARGS)

# The search's benchmark in the sizer's dimension (a figure for the README, not a pass bar).
sizer-bench:
	$(PYTHON) -m sizer.benchmark

# The band sweep at tail code 8 and the tail sweep at band code 8, at every corner, recorded in
# runs/sweep/sweep.csv from the benches' "sweep:" lines (failures are recorded too: a run that
# gave no line leaves its corner out of the file, and the target fails).
SWEEP_CORNERS := tt ss_cold ff_hot
sweep: netlists layout extracted top
	-signoff sim runs/records/pewlc_records.toml band tailsweep --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --out build/sweep -j $(JOBS)
	@mkdir -p runs/sweep
	@{ echo "# generated by make sweep from the band and tailsweep benches (pewlc_xcp, pewlc_dac, pewlc_bank extracted; pewlc_det, pewlc_cmp schematic); corner,bench,band,tail,f_ghz,swing_v"; \
	  for c in $(SWEEP_CORNERS); do for b in band tailsweep; do \
	    awk -v c=$$c -v b=$$b '/^sweep:/ { f = ""; s = ""; for (i = 2; i < NF; i++) { if ($$i == "band") band = $$(i+1); if ($$i == "tail") tail = $$(i+1); if ($$i == "f_ghz") f = $$(i+1); if ($$i == "swing_v") s = $$(i+1) } print c "," b "," band "," tail "," f "," s }' build/sweep/spec/$$b/$$c/run.log; \
	  done; done; } > runs/sweep/sweep.csv
	@n=$$(grep -vc '^#' runs/sweep/sweep.csv); echo "runs/sweep/sweep.csv: $$n rows (96 expected)"; [ "$$n" -eq 96 ]

# The records with no row (runs/records/pewlc_records.toml): the stack at full-scale current and
# the comparator's decision time and input range, at every corner, into build/records.
records: netlists layout extracted top model
	signoff sim runs/records/pewlc_records.toml headroom trip_cmp --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --out build/records -j $(JOBS)

# The model calibrated by the logic at every band code and corner, beside the whole circuit's
# calibration on transistors at bands 8, 0 and 15 (whole, whole_b0, whole_b15), recorded in
# runs/model/ by runs/model/record.py; a failed run is recorded as a failed row and fails the target.
model-cal: netlists layout extracted top rtl model
	-signoff sim signoff/pewlc.toml model whole whole_b0 whole_b15 --corner tt,ss_cold,ff_hot --out build/modelcal -j $(JOBS)
	$(PYTHON) runs/model/record.py build/modelcal/spec runs/model

# The coverage budget: the band bench (tail code 8) at the three corners, moved one cause at a time
# from tt (supply, temperature; the transistors' and the passives' corners alone, from
# runs/budget/pewlc_budget.toml), at the passive crossings, and on the schematic at tt; and the trip
# bench without mismatch at the three corners; runs/budget/band.csv and trip.csv
# (runs/budget/record.py), failures recorded too.
budget: netlists layout extracted top model
	-signoff sim signoff/pewlc.toml band --corner tt,ss_cold,ff_hot --out build/budget/corners -j $(JOBS)
	-signoff sim signoff/pewlc.toml band --corner tt --at vdd=1.62,1.98 --out build/budget/vdd -j $(JOBS)
	-signoff sim signoff/pewlc.toml band --corner tt --at temp=-40,85 --out build/budget/temp -j $(JOBS)
	-signoff sim runs/budget/pewlc_budget.toml band --corner ss_only,ff_only --out build/budget/process -j $(JOBS)
	-signoff sim runs/budget/pewlc_budget.toml band --corner tt_caphigh,tt_caplow --out build/budget/passives -j $(JOBS)
	-signoff sim signoff/pewlc_crossings.toml band --corner ss_caplow,ff_caphigh --out build/budget/crossings -j $(JOBS)
	-signoff sim signoff/pewlc.toml band --corner tt --schematic --out build/budget/schematic -j $(JOBS)
	-signoff sim signoff/pewlc.toml trip --corner tt,ss_cold,ff_hot --samples 0 --out build/budget/trip -j $(JOBS)
	$(PYTHON) runs/budget/record.py build/budget runs/budget

# The trip part of the budget alone: the trip bench without mismatch at the three corners into
# runs/budget/trip.csv; band.csv is left as it was.
budget-trip: netlists layout extracted top model
	-signoff sim signoff/pewlc.toml trip --corner tt,ss_cold,ff_hot --samples 0 --out build/budget/trip -j $(JOBS)
	$(PYTHON) runs/budget/record.py build/budget runs/budget --trip-only

# The model bench at tt on a copy of the tracked files with the model-moving fault applied
# (tests/faults/bank_bit1_one_unit.patch): the model's figures that the fault moves (docs/design-notes.md, review evidence).
fault-model:
	rm -rf build/fault-model && mkdir -p build/fault-model
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/fault-model
	cd build/fault-model && patch -p1 < tests/faults/bank_bit1_one_unit.patch && \
	  $(MAKE) netlists layout extracted model && signoff sim signoff/pewlc.toml model --corner tt --out build/model-tt

# The datasheet's plots (docs/datasheet/*.png) from a full sign-off run of signoff/pewlc.toml
# (SIGNOFF_DIR, default build/signoff/pewlc) and the model's records in runs/model.
SIGNOFF_DIR ?= build/signoff/pewlc
datasheet-png:
	$(PYTHON) docs/datasheet/plots.py --signoff $(SIGNOFF_DIR) --model runs/model --out docs/datasheet

clean:
	rm -rf build

# The drawn pair and bank with resistance extraction beside capacitance only, the resistance paths
# of their rc netlists, the fixed capacitance's geometry figures and the one-row bench, and the
# start-up bench with the rc pair (STARTUP_CORNERS, ss_cold unless set), into build/rc
# (runs/rc/README.md); each step's end is in build/rc/status.txt, and a failed step fails the target.
rc: netlists layout extracted top rtl model
	PYTHON_EXE=$(PYTHON_EXE) bash runs/rc/record.sh build/rc

# The band and start-up benches at the sixteen corners of runs/corners/pewlc_corners.toml (the cells
# of signoff/pewlc.toml), into build/corners; runs/corners/record.py writes corners.csv and
# README.md (a corner with no figure is a failed row, and the target fails after writing), and
# docs/datasheet/corners.py the datasheet's corner table. CORNERS narrows the run (names with
# commas), and the datasheet's table is then left as it was.
CORNERS    ?= all
CORNER_SET  = $(if $(filter all,$(CORNERS)),$(shell $(PYTHON) runs/corners/record.py --list),$(CORNERS))
corners: netlists layout extracted top model
	-signoff sim runs/corners/pewlc_corners.toml band startup --corner $(CORNER_SET) --out build/corners -j $(JOBS)
	$(PYTHON) runs/corners/record.py build/corners/spec runs/corners --corners $(CORNER_SET)
	$(if $(filter all,$(CORNERS)),$(PYTHON) docs/datasheet/corners.py,@echo "CORNERS narrows the run: docs/datasheet/corners.md is left as it was")
