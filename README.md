# pewlc: a self-calibrating 2.4 GHz LC VCO core on SKY130

pewlc is the 2.4 GHz ISM-band LC VCO core of a low-power radio's frequency synthesizer, on the
SKY130 kit (sky130A), for 1.62 to 1.98 V and -40 to 85 C. A complementary cross-coupled pair drives
an off-chip 2 nH coil (Q 10); a 4-bit band bank of MIM capacitors tunes it from 2.30 GHz or below to
2.60 GHz or above in sixteen bands; a 4-bit tail current DAC (about 4.3 mA full scale) sets its current.
At start-up a peak detector, a StrongARM comparator and a calibration FSM run a binary search on the
tail code, so that the swing lands between 0.8 and 1.4 V differential peak at every corner with the
least current that reaches it. The core's sizes come from a PVT-aware Cuckoo Search (sizer/) that
drives ngspice at the typical, slow and fast corners.

```
 VDD ─────────────┬───────────────────────────┬──────────────
            ┌─────┴─────┐  coil model (off chip) │
            │ pewlc_xcp │  2 nH, Rs 3.08 ohm     │
   OUTP ◄───┤ PMOS pair ├──────/\/\/\───────────┤──► OUTN
     │      │ NMOS pair │◄ NBIAS (gate-bias     │    │
     │      └─────┬─────┘   replica)            │    │
     │           TAIL        ┌────────────┐     │    │
     │      ┌─────┴─────┐    │ pewlc_bank │◄ B[3:0] (band code)
     │      │ pewlc_dac │◄ T[3:0], EN, IBIAS 50 uA
     │      └───────────┘──► NBIAS
     └──► pewlc_det (AC-coupled followers, hold C) ── DET, REP ──► pewlc_cmp (StrongARM + SR latch)
                ▲ VREFP, VREFN                                    ▲ STROBE        │ CMPQ
                                                                  │               ▼
           50 MHz CLK, RST_N, EN ─────────────────────────► pewlc_cal (SystemVerilog FSM) ──► T[3:0], DONE
```

## Results

Run: `bash .ci/run` (make test) in a fresh clone with no HOME on 2026-12-26 at commit 730720d,
and again at 2e35019 (which changes only documents, the order of the benches in
signoff/pewlc.toml and how the trunks' two solves run: every figure the same), which runs `signoff run` on the nine configurations in signoff/: pewlc.toml (every locked row),
pewlc_crossings.toml, pewlc_loss.toml (every drawn series resistance), the top cell's
pewlc_top.toml, and the drawn leaves' pewlc_xcp.toml, pewlc_dac.toml, pewlc_bank.toml,
pewlc_det.toml and pewlc_cmp.toml. Every configuration's last line is `SIGNOFF PASS`. The worst
value over the corners each row names is given (tt: tt, 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C,
passives high; ff_hot: ff, 1.98 V, 85 C, passives low; the eight crossings are listed in
runs/crossings/README.md).

Source "extracted" means the benches simulate pewlc_xcp, pewlc_dac and pewlc_bank from their
extracted layouts (Magic, capacitance only, parallel fingers merged: design notes 19) inside the
top cell's extracted wiring (design notes 35), with pewlc_det and pewlc_cmp as schematics and
20 fF a side reserved at the divider's taps. The detector and comparator are drawn too, but the
trip row's mismatch needs their devices as separate instances, so signoff/pewlc.toml keeps their
schematics and their layouts are judged in their own configurations. signoff prints these rows as
"met on the schematic" because a schematic block is in every such bench. "extracted, with R"
means the merged "c" netlists with every drawn series resistance written in (spice/standin.py,
`make standin`), the trunks' from the top cell's geometry. "flat macro" is signoff's own
extraction of the whole drawn top cell. "model" means the Verilog-A model with the parameters that
the model bench made at that corner. signoff/pending lists what stays open outside the rows. The
datasheet (docs/datasheet.md) gives the same run's figures for a user of the core.

| row | limit | worst | corner of the worst | source | status |
|---|---|---|---|---|---|
| band_top: band code 0 (tail code 8) | at least 2.60 GHz | 2.6351 GHz | ff_hot | extracted | met |
| band_bottom: band code 15 (tail code 8) | at most 2.30 GHz | 2.2426 GHz | ff_hot | extracted | met |
| band_step_min: adjacent step, no inversion | at least 5 MHz | 19.30 MHz | ff_hot | extracted | met |
| band_step_max | at most 45 MHz | 42.12 MHz | ss_cold | extracted | met |
| band_settled: a band's drift between two windows in its slot | at most 0.2 MHz | 0.065 MHz | ss_cold | extracted | met |
| band_top_margin / band_bottom_margin: the band edges with margin, with pewlc_det and pewlc_cmp as schematics and the top cell's wiring extracted apart from its leaves | at least 2.62 / at most 2.28 GHz | 2.6351 / 2.2426 GHz | ff_hot | extracted | met |
| startup: settling within 10%, tail code 15 | at most 150 ns | 29.0 ns | ff_hot | extracted | met |
| main_tt: calibrated swing, whole circuit with the FSM | 0.8 to 1.4 V | 1.085 V (code 9) | tt | extracted | met |
| main_freq_tt: frequency after calibration, band code 8 | 2.30 to 2.60 GHz | 2.380 GHz | tt | extracted | met |
| cal_swing: calibrated swing, every corner | 0.8 to 1.4 V | 1.049 to 1.085 V | ss_cold / tt | extracted | met |
| power_tt: total power after calibration | at most 12 mW | 4.97 mW | tt | extracted | met |
| trip_3sigma: trip error, 3 sigma about the mean, 30 samples | at most 80 mV | -44.8 to +44.2 mV | tt | schematic (detector, comparator) | met |
| model_freq: model against a separate run of the extracted core, bands 0, 8, 15 at the calibrated code | at most 1 % | 0.332 % (0.115 tt, 0.043 ff_hot) | ss_cold | model against extracted | met |
| fsm_bench: chosen code against an exhaustive sweep | 0 failures | 0 (281 calibrations, synthetic tables) | no corner | RTL, Icarus | met |
| fsm_reset: unknown outputs after reset | 0 | 0 | no corner | RTL, Icarus | met |
| model_fsm: the FSM on the model's tables, every band code, three thresholds, against the exhaustive sweep | 0 failures | 0 (48 calibrations a corner) | every corner | model, RTL, Icarus | met |
| flow_violations: routing, DRC, antenna, slew, cap, fanout | 0 | 0 | slow and fast | routed FSM | met |
| flow_setup_slack, 5% derate, 50 MHz | at least 0 | 10.75 ns | slow and fast | routed FSM | met |
| flow_hold_slack, 5% derate | at least 0 | 0.10 ns | slow and fast | routed FSM | met |
| phase_noise (stretch): Leeson ESTIMATE from .noise, 1 MHz | at most -110 dBc/Hz | -124.7 dBc/Hz | tt | extracted, estimate | met |
| pushing (stretch): band 8, tail 8 | at most 50 MHz/V | 65.8 MHz/V (59.1 ff_hot, 31.4 ss_cold) | tt | extracted | missed (stretch, gates nothing) |
| edge_swing_b0: calibrated swing at band 0 | 0.8 to 1.4 V | 1.001 to 1.124 V | ss_cold / ff_hot | extracted | met |
| edge_swing_b15: calibrated swing at band 15 | 0.8 to 1.4 V | 1.035 to 1.115 V | tt / ff_hot | extracted | met |
| edge_freq_b0: band 0 at the calibrated code | at least 2.60 GHz | 2.635 GHz | ff_hot | extracted | met |
| edge_freq_b15: band 15 at the calibrated code | at most 2.30 GHz | 2.242 GHz | ff_hot | extracted | met |
| recal_swing: swing after a band change and recalibration | 0.8 to 1.4 V | 1.035 V | tt | extracted | met |
| cross_band_top, cross_band_top_margin (eight crossings) | at least 2.60 / 2.62 GHz | 2.6264 GHz | ff_caphigh | extracted | met |
| cross_band_bottom, cross_band_bottom_margin (eight crossings) | at most 2.30 / 2.28 GHz | 2.2747 GHz | ss_hot_caplow | extracted | met |
| cross_band_step_min / max (crossings) | 5 to 45 MHz | 19.45 / 43.96 MHz | ss_caplow / ff_hot_lowv_caphigh | extracted | met |
| band_settled (crossings) | at most 0.2 MHz | 0.069 MHz | ff_cold_lowv_caphigh | extracted | met |
| cross_startup (crossings) | at most 150 ns | 32.3 ns | ss_hot_highv_caphigh | extracted | met |
| fullscale_drawn_r: full-scale swing, band 15, tail code 15, every drawn series resistance at the kit's high values | at least 0.9 V | 0.928 V (1.091 tt, 1.089 ff_hot) | ss_cold | extracted, with R | met |
| macro_gneg (the whole flat macro): negative conductance against the coil's loss at the tank's resonance, band 15, tail code 15 | at least 2.5 | 2.98 (3.25 tt, 3.41 ss_cold) | ff_hot | flat macro, per finger | met |
| xcp_gneg (pewlc_xcp alone): negative conductance against the coil's loss, full scale | at least 2.5 | 3.63 | ff_hot | extracted, per finger | met |
| dac_full_scale (pewlc_dac alone) | 3.6 to 4.4 mA | 4.283 to 4.303 mA | ss_cold / ff_hot | extracted, per finger | met |
| dac_step_min (pewlc_dac alone): smallest step, 30 mismatch samples | at least 133 uA | 257.5 uA | tt | extracted, per finger | met |
| bank_dc_lsb (pewlc_bank alone): capacitance step per LSB | 35 to 65 fF | 46.0 to 61.5 fF | ff_hot / ss_cold | extracted, per finger | met |
| bank_carry_min (pewlc_bank alone): smallest step of a major carry | at least 0.5 LSB | 0.966 LSB | ff_hot | extracted, per finger | met |
| det_droop_rate (pewlc_det alone): DET's fall after the swing steps down | at least 3 mV/ns | 6.03 mV/ns | ss_cold | extracted, per finger | met |
| det_ratio_a (pewlc_det alone): coupling ratio | at least 0.95 | 0.959 | ff_hot | extracted, per finger | met |
| cmp_tdec (pewlc_cmp alone): decision time at 1 mV, both polarities, inputs at 0.29 to 0.38 V | at most 5 ns | 4.06 ns (1.14 ff_hot) | ss_cold | extracted, per finger | met |

The rows band_settled, band_*_margin, edge_*, recal_swing, model_fsm, cross_*, fullscale_drawn_r,
macro_gneg and the drawn blocks' rows are the project's own (from the plan's reviews, the
crossings and the architecture's budgets); the others are the specification's, locked. The band
coverage is centred with pewlc_det and pewlc_cmp as schematics and the top cell's wiring
extracted apart from its leaves (design notes 37).

The drawn cells (each `SIGNOFF PASS` in its own configuration: zero DRC errors in the kit's
KLayout deck and Magic's rules, LVS matched, planted faults caught where listed):

| cell | area (CELL.area_um2) | wiring (CELL.wiring_fF) | layout |
|---|---|---|---|
| pewlc (the top cell, flat) | 57763.5 um2 | 3806.3 fF (the whole flat macro) | docs/layout/pewlc.png: the bank at the bottom, the pair above it with the DAC to its right and the divider's reserved slot to its left, the detector above the pair and the comparator to its right; the pair's m5 trunks run from the bank's plates to the detector's inputs, OUTP and OUTN mirrored, and OUTP and OUTN (the coil's terminals) sit on them between the transistors and the bank; logic pins on the right edge; VDD and VSS rings on m4; LEF abstract build/layout/pewlc.lef |
| pewlc_xcp | 9430.5 um2 | 1342.2 fF | docs/layout/pewlc_xcp.png: 2 x 2 common-centroid PMOS and NMOS pairs with end dummies, OUTP/OUTN mirrored, m5 over m4 trunks across each half; under them the fixed capacitance, 396 one-finger pfets a side between n-tap ring sides, CF1 and CF2 mirrored about the axis with shared VSS straps |
| pewlc_dac | 6052.9 um2 | 731.2 fF | docs/layout/pewlc_dac.png: 15 units in one array, bits 3 and 2 common centroid, reference at the centre, dummy rows |
| pewlc_bank | 9458.6 um2 | 630.3 fF | docs/layout/pewlc_bank.png: OUTP and OUTN halves mirrored about the switch column, bits grouped, a ring of dummy units, each bar onto its plates through a block of via2 |
| pewlc_det | 5960.3 um2 | 485.2 fF | docs/layout/pewlc_det.png: followers and replica followers interleaved in one row between end dummies, sinks in a second row, hold, coupling and bias parts mirrored about the OUTP/OUTN axis |
| pewlc_cmp | 759.6 um2 | 134.8 fF | docs/layout/pewlc_cmp.png: input pair as a 2 x 2 common centroid with the kickback dummies beside it, latch, reset switches and SR latch mirrored, strobe buffer to one side |

The top cell's own wiring around the leaves (`make top` on the same layouts, build/top/wiring.txt
and build/top/trunks.txt; extracted, and geometry at the kit's high values):

| figure | OUTP | OUTN | budget |
|---|---|---|---|
| wiring capacitance (to VSS and to the other nets) | 65.1 fF | 65.7 fF | 60 fF a side or less, equal within 1 % (0.92 %) |
| resistance from the coil terminal to the farthest tank capacitance (the detector's input plate) | 0.0991 ohm | 0.0996 ohm | 0.1 ohm a side or less |
| to the bank's farthest unit / the bank's port / the PMOS pair's bus | 0.0987 / 0.0852 / 0.0636 ohm | 0.0982 / 0.0849 / 0.0629 ohm | |

The tank with resistance (`make rc`, outside CI; runs/rc/README.md, which adds the loss up piece
by piece at every corner). These figures were made on the layouts of commit 432a7a0, before the
pair's trunks were widened, the top cell drawn and the band re-centred; runs/rc/README.md says
which of its sections were made again on the drawn macro:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| pair's negative-conductance ratio at full scale (at least 2.5) | 3.55 (c 4.08) | 3.94 (c 4.52) | 3.10 (c 3.62) | extracted rc, xcp_gm |
| a bank unit's switch path, channel left out | 33.0 ohm | 43.9 ohm | 25.0 ohm | geometry, the kit's values at the corner |
| band bank's Q at 2.45 GHz, every unit on | 18.5 (c 41.6, rc 19.7) | 13.8 (c 36.8, rc 17.4) | 22.3 (c 40.1, rc 20.7) | extracted c with the geometry's resistance; extracted c and rc |
| tank at band 15, tail 15: the core's conductance | -11.98 mS (c -13.19, rc -11.50) | -12.71 mS (c -14.28, rc -12.31) | -10.73 mS (c -11.63, rc -10.01) | tank_ac: extracted c with R / c / rc |
| tank at band 0, tail 15: frequency | 2.583 GHz (c 2.638, rc 2.549) | 2.587 GHz (c 2.661, rc 2.557) | 2.580 GHz (c 2.620, rc 2.543) | tank_ac: extracted c with R / c / rc |
| full-scale swing, band 15, every drawn resistance at the corner's own values | 1.140 V (c 1.379) | 0.926 V (c 1.230; 1.003 V at Magic's values) | 1.197 V (c 1.424) | extracted, with R; startup |
| band 0 / band 15 (tail code 8), every drawn resistance at the corner's own values | 2.6308 / 2.2064 GHz | 2.6265 / 2.1588 GHz | 2.6157 / 2.2448 GHz | extracted, with R; band bench |

The rc extraction's tank is lower in frequency at tail code 15 mostly because the pair's gate poly
(contacted at one end of each finger) delays its gm (design notes 32); at tail code 8, where the
band rows are taken, the stand-in with that resistance lowers band 0 by 10 to 11 MHz and every
band row holds. The start-up bench on the rc netlist itself would take about two days a corner
(signoff/pending, rc-startup).

Other figures of the same run, from the benches' logs:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| calibrated code, band 8 / band 0 / band 15 | 9 / 7 / 10 | 10 / 7 / 12 | 9 / 8 / 11 | extracted, whole benches |
| calibrated code, band 8 / band 0 / band 15, the model at 1.10 V | 9 / 7 / 10 | 10 / 7 / 12 | 9 / 7 / 10 | model bench |
| the model's swing against the core's at those codes, largest | 0.39 % | 0.03 % | 0.61 % | model bench |
| the model's frequency at band 0 / band 15 | 2.6486 / 2.2035 GHz | 2.6428 / 2.1517 GHz | 2.6351 / 2.2426 GHz | model bench (its own figures) |
| DONE after reset release | 885.5 ns | 885.5 ns | 885.5 ns | whole bench (43 clock cycles from EN and reset) |
| power after calibration, band 8 / band 0 / band 15 | 4.97 / 3.95 / 5.48 mW | 4.80 / 3.47 / 5.65 mW | 5.47 / 4.92 / 6.59 mW | extracted, whole benches |
| logic power, an estimate | 0.059 mW | | | flow bench: OpenSTA on the routed FSM, tt Liberty, inputs toggling one cycle in ten |
| swing at band 15 on band 0's code, before recalibration | 0.715 V | | | extracted, bandchange bench: why a band change needs a recalibration |
| full-scale swing, band 15 (start-up bench) | 1.361 V | 1.209 V | 1.405 V | extracted |
| phase noise estimate: noise factor | F 8.55 | | | extracted, pnoise bench |

## Commands

    make          # the whole circuit at typical: calibration from reset, then code, swing, frequency, power
    make test     # CI: netlists, layouts, extracted netlists, logic, the Python tests, `signoff run` on
                  # every configuration in signoff/ (each one's time printed), then signoff/pending

Steps on their own: `make netlists` (xschem), `make layout` (the Magic scripts, into build/layout;
the top cell also writes its LEF abstract there), `make extracted` (`signoff extract` of each drawn
block and its merged netlist, build/merged), `make top` (the top cell's own wiring around the
leaves, build/top/pewlc.spice, which the benches include through benches/macro.spice, and the
trunks' resistance from the top cell's GDS, build/top/trunks.txt),
`make standin` (the merged pair and bank with every drawn series resistance, build/standin, for
signoff/pewlc_loss.toml),
`make model` (OpenVAF: build/model/pewlc_vco.osdi), `make layout-png` (the pictures in
docs/layout). Longer records, outside CI:
- `make size` (the Cuckoo Search on the core, records in runs/sizer/; `SIZER_OUT` and
  `SIZER_ARGS` choose the folder and options, e.g. `--random-start`: runs/sizer/random/),
  `make sizer-bench` (the search's benchmark in 9 dimensions, sizer/README.md);
- `make sweep` (the band sweep at tail code 8 and the tail sweep at band code 8 at every corner on
  the extracted blocks, runs/sweep/sweep.csv) and `make records` (the stack at full-scale current
  and the comparator's decision time and input range at every corner, build/records); both use
  runs/records/pewlc_records.toml, which adds the benches with no row to signoff/pewlc.toml;
- `make model-cal` (the model bench and the whole circuit at bands 0, 8, 15 at every corner; the
  model calibrated at every band code beside the transistors, runs/model/);
- `make budget` (the band bench one cause at a time and the trip point at the corners,
  runs/budget/), `make datasheet-png` (docs/datasheet/*.png from a sign-off run and runs/model),
  and `python3 docs/datasheet/budget.py --signoff DIR` (docs/datasheet/budget.md);
- `make fault-model` (the model bench at tt on a copy with the model-moving fault applied);
- `make corners` (the band and start-up benches on the whole macro at the sixteen corners of
  ss/ff, 1.62/1.98 V, -40/85 C and passives low/high, runs/corners/ and the datasheet's corner
  table; `CORNERS=a,b` narrows it to a trial; about 50 minutes of one core);
- `make rc` (the drawn pair and bank on signoff's resistance extraction beside capacitance only,
  the resistance paths, the fixed capacitance's and the bank's geometry, one row of the fixed
  capacitance on benches/cf_group.sp, the start-up and band benches with every drawn resistance
  at each corner's own values, and the tank's AC bench on "c", on that stand-in and on the rc
  extraction of pair and bank together; runs/rc/README.md; `TANK_CORNERS=none` leaves out the rc
  AC runs, about 20 minutes of three cores).

One bench at one corner while designing: `signoff sim signoff/pewlc.toml BENCH --corner tt`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending with its reason; pewlc is not signed off while any row is.

## Tools it needs

- `signoff`, the sign-off command installed on this machine (`signoff help`): it judges every row of
  the specification (signoff/pewlc.limits.toml, a copy of the locked limits) on the benches, and
  the drawn blocks' and the top cell's DRC, LVS, extraction and LEF abstract. Only a last line of
  `SIGNOFF PASS` is signed off.
- ngspice 45 with XSPICE and d_cosim (the whole-circuit bench runs the FSM on Icarus inside it),
  xschem (netlists the leaf cells), Magic (draws the layouts, layout/*.tcl) and Netgen (signoff's
  LVS), Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD and the stock OpenROAD flow in
  $FLOW_HOME (the FSM's flow), OpenVAF (compiles the Verilog-A model), the sky130A kit in
  $PDK_ROOT; KLayout's Python module
  ($PYTHON_EXE) draws the layout pictures (`make layout-png`).
- Python 3 with numpy, scipy, matplotlib, pytest and KLayout's module klayout (installed by
  .ci/run): the sizer imports numpy and scipy, its convergence plot matplotlib, and the geometry
  scripts that `make top` and `make standin` run (runs/rc/trunk_geometry.py, runs/rc/geometry.py,
  runs/rc/bank_geometry.py) read the GDS with klayout.db ($PYTHON_EXE, python3 unless set).

A make target stops with `error: TOOL is not installed` when one of these is missing.

## Using the core

- Ports of the analog macro (spice/pewlc.spice): VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3..B0
  T3..T0 STROBE CMPQ. IBIAS takes 50 uA from a reference; VREFP and VREFN come from the reference
  block (their difference sets the threshold, see doc/design_review.rst, R2); T3..T0 and STROBE come from
  pewlc_cal; B3..B0 is the band code (a high bit adds capacitance: band 0 is the highest frequency).
- pewlc_cal (rtl/pewlc_cal.sv): clk (50 MHz), rst_n, en, cmp in; tail[3:0], strobe, done out. EN is
  the same enable as the macro's: while EN is low the FSM is held in reset (tail 0, done 0), and each
  rise of EN starts a calibration, done 43 or 44 clock cycles later. Raise EN (or release RST_N)
  only once VDD, IBIAS, VREFP and VREFN have settled: each trial is judged against VREFP - VREFN
  as it is then.
- The macro is drawn as one cell, pewlc (layout/pewlc.tcl, picture docs/layout/pewlc.png). OUTP
  and OUTN, the coil's terminals, are m5 pins on the pair's trunks between its transistors and the
  band bank; bring the coil's leads to them on m5. The logic pins (B3..B0, T3..T0, EN, STROBE,
  CMPQ) leave on the right edge on m3, IBIAS (m5) and VREFP, VREFN (m3) on the top edge, and VDD
  and VSS are the two m4 rings. The left flank of the pair is the CML divider's reserved slot, with
  mirrored m5 tap stubs on both trunks. Its LEF abstract is build/layout/pewlc.lef.
- The benches simulate the leaves (the pair, the DAC and the bank from their extractions, the
  detector and the comparator from their schematics, because the trip row's mismatch needs
  separate device instances) inside the top cell's extracted wiring (build/top/pewlc.spice).
  signoff/pewlc.toml lists the leaves and never the top cell, because the locked rows name leaves.
  The detector's and comparator's layouts, and the whole flat macro, are judged in their own
  configurations (signoff/pewlc_det.toml, pewlc_cmp.toml, pewlc_top.toml).
- DONE and the tail code are valid only for the band code they were found at: after a band change,
  take EN low then high (or reset) so that the tail code is calibrated again.
- For system simulation, model/pewlc_vco.va stands for the pair, DAC and bank (`make model`; ports
  OUTP OUTN B3..B0 T3..T0 EN VDD VSS): its parameters at each corner are in
  runs/model/parameters.csv, and docs/datasheet.md (section 9) says what it leaves out.

## Repository

| folder | what |
|---|---|
| xschem/ | the leaf cells: pewlc_xcp, pewlc_dac, pewlc_bank, pewlc_det, pewlc_cmp |
| layout/ | one Magic Tcl script a drawn block: pewlc_xcp, pewlc_dac, pewlc_bank, pewlc_det, pewlc_cmp, and the top cell pewlc (`make layout`, into build/layout) |
| spice/ | pewlc.spice (the macro's schematic above the leaves, the top cell's LVS reference), top_wiring.tcl and top_wiring.py (the top cell's own wiring, `make top`), coil.spice (the coil model), pewlc_cal_cosim.spice (the FSM in ngspice), merge_parallel.py (the extracted netlists' parallel fingers as one instance with m, `make extracted`), standin.py (the drawn series resistances written into the merged pair and bank, `make standin`) |
| benches/ | ngspice decks, one a bench, with macro.spice (the drawn macro, the coil and the divider's reserved load, which every macro bench includes): band, startup, whole (and whole_b0, whole_b15, bandchange), trip, pnoise, pushing; the drawn blocks' own: xcp_gm, dac_dc, bank_c, det_droop, cmp_decide; records: headroom, tailsweep, trip_cmp, cf_group (one row of the fixed capacitance with its drawn resistance), tank_ac (the tank's admittance at bands 0 and 15); the whole flat macro's: macro_ac; the model bench: model.py with its decks model_core.sp and model_va.sp |
| model/ | the Verilog-A model of the VCO, pewlc_vco.va (OpenVAF), and its README |
| rtl/, tb/, flow/ | the calibration FSM, its benches, its OpenROAD flow |
| sizer/ | the Cuckoo Search sizer (python3 -m sizer) and its benchmark (python3 -m sizer.benchmark) |
| signoff/ | the sign-off configurations (pewlc.toml, pewlc_crossings.toml, pewlc_loss.toml, the top cell's pewlc_top.toml, and the drawn leaves' pewlc_xcp.toml, pewlc_dac.toml, pewlc_bank.toml, pewlc_det.toml, pewlc_cmp.toml), the locked limits' copy, the pending list |
| tests/ | the sizer's, the netlist merge's, the stand-in's, the model's and the model bench's tests; tests/cases (inputs the project writes), tests/faults (planted faults) |
| runs/ | recorded runs: the sizer's (runs/sizer, runs/sizer/random), the sweeps (runs/sweep), the crossings (runs/crossings), the model's parameters and calibration (runs/model), the budget (runs/budget), the resistance records (runs/rc, with the trunks' geometry runs/rc/trunk_geometry.py), the sixteen corners (runs/corners), the kit's varactor as a fixed capacitance, rejected (runs/fixedcap), and the configuration of the benches with no row (runs/records); each generated file names its generator |
| docs/ | the datasheet (datasheet.md, with its plots and budget in docs/datasheet, drawn by plots.py and budget.py), design notes (with the review's evidence), the detector and comparator's notes, the layouts' pictures (docs/layout, drawn by docs/layout/render.py) |
| doc/ | design_review.rst, the review table: each finding's failing case, severity, fix and the test or run that covers it |

## Performance

- `bash .ci/run` in a fresh clone with no HOME (its installs, then `make test`: netlists, the six
  layouts, the three extractions that signoff/pewlc.toml simulates, the top cell's wiring and its
  trunks' resistance, the stand-ins with resistance, the FSM's and the model's builds, 104 Python
  tests, the nine sign-off configurations with their planted faults) on this machine's 8 cores, at
  commit 730720d on 2026-12-26: 43.7 minutes wall, with two other workers' simulations running
  beside it (a load of about 9 to 13 on the 8 cores). Each configuration's `signoff run`:
  signoff/pewlc.toml 1544 s, pewlc_crossings.toml 448 s (eight crossings, each with the 950 ns
  band bench), pewlc_loss.toml 113 s, pewlc_dac.toml 67 s, pewlc_xcp.toml 52 s, pewlc_top.toml
  35 s, pewlc_bank.toml 24 s, pewlc_det.toml 17 s, pewlc_cmp.toml 7 s. Building took 5 minutes,
  3 of them the trunks' resistance solved on the top cell's GDS at a 0.2 um grid.
- Where the time goes in signoff/pewlc.toml (wall time of each run in that CI run, under that load):
  the model bench 650 s a corner (the band and tail sweeps side by side, about 470 s, then the
  model and the core at three codes), the whole-circuit runs 360 to 500 s each (ten of them:
  whole, whole_b0 and whole_b15 at three corners, the band-change bench at tt), the band bench
  350 s a corner, 30 trip samples of about 56 s, the flow 180 s. They add to about 9,400 s of
  one core. signoff starts the runs in the order of the rows that need them (the locked rows
  first), so the model bench and the band-edge runs start late and finish last; listing the
  benches longest first in the configuration did not change that order. The band bench's slot grew from 44 to 52 ns for the bank's settling (design notes 37), and the eight
  crossings run it at every corner.
- The second fresh-clone run, at 2e35019, took 52.1 minutes with the same kind of load beside it:
  signoff/pewlc.toml 1885 s, pewlc_crossings.toml 625 s, pewlc_loss.toml 77 s, pewlc_dac.toml
  68 s, pewlc_xcp.toml 43 s, pewlc_top.toml 27 s, pewlc_bank.toml 25 s, pewlc_det.toml 13 s,
  pewlc_cmp.toml 10 s; building 5.5 minutes.
- The architecture's time budget (signoff/pewlc.toml 20 minutes, every other configuration 8
  minutes together, building 2 minutes) is missed in both runs, and no run was made on a machine
  without other work (signoff/pending, ci-time).
- The earlier reduction (design notes 33): the three benches with no row moved to
  runs/records/pewlc_records.toml, and the two circuit faults are caught by the drawn blocks' own
  rows in seconds.
- The model bench: about 370 s a corner in an earlier run (at tt 369 s: the band sweep beside the tail sweep, then
  the model at 256 band and tail codes, the FSM in Icarus, the core at three codes).
- The extracted blocks as Magic writes them, a device a finger, make a bench about ten times slower
  (the band bench at tt: 736 s against 77 s on the schematic); merged (design notes 19) they run
  as fast as the schematic (77 to 85 s).
- The sizer: 11.2 s (first run), 12.5 s (second run) and 10.3 s (the run from random nests) of one
  core per candidate and corner, so 31 to 38 s a candidate over the three corners; 6 workers ran a
  generation of about 57 candidates in 5 to 6 minutes with the earlier search, 4 workers a
  generation of 37 in about 5 minutes with today's (runs/sizer/README.md, runs/sizer/random/). Its benchmark (`make sizer-bench`, ten
  searches in 9 dimensions, 300 generations) takes about a second of one core.
- In the CI run before this work, on the extracted blocks (tt): one whole-circuit run (1 us with
  the FSM in Icarus) took 186 s of one core, the band-change bench 400 s, the band bench (16 bands,
  830 ns, each band settled and counted twice) 152 s, the start-up bench 52 s.
- `make rc` (STARTUP_CORNERS=none, JOBS=3): 3899 s of steps on a shared machine, 1428 s of them the
  tank's AC bench on the rc netlist of pair and bank, three corners on three cores.
