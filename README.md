# pewlc: a self-calibrating 2.4 GHz LC VCO core on SKY130

pewlc is the 2.4 GHz ISM-band LC VCO core of a low-power radio's frequency synthesizer, on the
SKY130 kit (sky130A), for 1.62 to 1.98 V and -40 to 85 C. A complementary cross-coupled pair drives
an off-chip 2 nH coil (Q 10); a 4-bit band bank of MIM capacitors tunes it from 2.30 GHz or below to
2.60 GHz or above in sixteen bands; a 4-bit tail current DAC (about 4 mA full scale) sets its current.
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

Figures from the schematic (xschem netlists with the kit's models: no block is drawn yet, so no
figure is from an extracted layout, and the model is not built). Run: `bash .ci/run` (make test) in a
fresh clone on 2026-12-25, `signoff run signoff/pewlc.toml` and `signoff run signoff/pewlc_crossings.toml`; the
worst value over the corners each row names (tt: tt, 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C,
passives high; ff_hot: ff, 1.98 V, 85 C, passives low; the crossings: ss_caplow, ff_caphigh,
ff_hot_lowv). The last line of the main configuration's run is `SIGNOFF OPEN`: every row is met
but model_freq, whose part is not built (signoff/pending). pewlc is not signed off.

| row | limit | worst | corner of the worst | source | status |
|---|---|---|---|---|---|
| band_top: band code 0 (tail code 8) | at least 2.60 GHz | 2.6275 GHz | ff_hot | schematic | met |
| band_bottom: band code 15 (tail code 8) | at most 2.30 GHz | 2.2619 GHz | ff_hot | schematic | met |
| band_step_min: adjacent step, no inversion | at least 5 MHz | 19.71 MHz | ff_hot | schematic | met |
| band_step_max | at most 45 MHz | 40.46 MHz | ss_cold | schematic | met |
| startup: settling within 10%, tail code 15 | at most 150 ns | 31.4 ns | ss_cold | schematic | met |
| main_tt: calibrated swing, whole circuit with the FSM | 0.8 to 1.4 V | 1.038 V (code 10) | tt | schematic | met |
| main_freq_tt: frequency after calibration, band code 8 | 2.30 to 2.60 GHz | 2.391 GHz | tt | schematic | met |
| cal_swing: calibrated swing, every corner | 0.8 to 1.4 V | 1.038 to 1.128 V | tt / ff_hot | schematic | met |
| power_tt: total power after calibration | at most 12 mW | 4.97 mW | tt | schematic | met |
| trip_3sigma: trip error, 3 sigma about the mean, 30 samples | at most 80 mV | -34.5 to +36.9 mV | tt | schematic | met |
| model_freq: model against the extracted core | at most 1 % | not measured | | | pending: the model is not built |
| fsm_bench: chosen code against an exhaustive sweep | 0 failures | 0 (281 calibrations) | no corner | RTL, Icarus | met |
| fsm_reset: unknown outputs after reset | 0 | 0 | no corner | RTL, Icarus | met |
| flow_violations: routing, DRC, antenna, slew, cap, fanout | 0 | 0 | slow and fast | routed FSM | met |
| flow_setup_slack, 5% derate, 50 MHz | at least 0 | 10.75 ns | slow and fast | routed FSM | met |
| flow_hold_slack, 5% derate | at least 0 | 0.10 ns | slow and fast | routed FSM | met |
| phase_noise (stretch): Leeson ESTIMATE from .noise, 1 MHz | at most -110 dBc/Hz | -123.9 dBc/Hz | tt | schematic, estimate | met |
| pushing (stretch): band 8, tail 8 | at most 50 MHz/V | 70.5 MHz/V | tt | schematic | missed (stretch, gates nothing) |
| edge_swing_b0: calibrated swing at band 0 | 0.8 to 1.4 V | 1.043 to 1.121 V | ss_cold / ff_hot | schematic | met |
| edge_swing_b15: calibrated swing at band 15 | 0.8 to 1.4 V | 1.047 to 1.085 V | ss_cold / ff_hot | schematic | met |
| edge_freq_b0: band 0 at the calibrated code | at least 2.60 GHz | 2.626 GHz | ff_hot | schematic | met |
| edge_freq_b15: band 15 at the calibrated code | at most 2.30 GHz | 2.262 GHz | ff_hot | schematic | met |
| recal_swing: swing after a band change and recalibration | 0.8 to 1.4 V | 1.057 V | tt | schematic | met |
| cross_band_top (crossings) | at least 2.60 GHz | 2.6217 GHz | ff_caphigh | schematic | met |
| cross_band_bottom (crossings) | at most 2.30 GHz | 2.2874 GHz | ss_caplow | schematic | met |
| cross_band_step_min / max (crossings) | 5 to 45 MHz | 19.30 / 39.03 MHz | ss_caplow / ff_caphigh | schematic | met |
| cross_startup (crossings) | at most 150 ns | 24.5 ns | ff_hot_lowv | schematic | met |

The rows edge_*, recal_swing and cross_* are the project's own (signoff/pewlc.toml,
signoff/pewlc_crossings.toml), added from the plan's second review and the crossings; the others
are the specification's, locked. Other figures of the same run, from the benches' logs:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| calibrated code, band 8 / band 0 / band 15 | 10 / 8 / 12 | 12 / 9 / 15 | 11 / 9 / 12 | schematic, whole benches |
| DONE after reset release | 885.5 ns | 885.5 ns | 885.5 ns | whole bench (43 clock cycles from EN and reset) |
| power after calibration, band 8 | 4.97 mW | 5.13 mW | 6.04 mW | schematic, whole bench |
| logic power, an estimate | 0.059 mW | | | flow bench: OpenSTA on the routed FSM, tt Liberty, inputs toggling one cycle in ten |
| swing at band 15 on band 0's code, before recalibration | 0.725 V | | | schematic, bandchange bench: why a band change needs a recalibration |
| full-scale swing, band 15 (start-up bench) | 1.232 V | 1.051 V | 1.278 V | schematic |
| phase noise estimate: noise factor, carrier | F 8.1 at 2.38 GHz, 1.17 V | | | schematic, pnoise bench |

## Commands

    make          # the whole circuit at typical: calibration from reset, then code, swing, frequency, power
    make test     # CI: netlists, logic, the sizer's tests, `signoff run` on every configuration in signoff/,
                  # then the open items of signoff/pending

Longer records, outside CI: `make size` (the Cuckoo Search on the core, records in runs/sizer/),
`make sweep` (the band sweep at tail code 8 and the tail sweep at band code 8 at every corner, in
runs/sweep/sweep.csv). One bench at one corner while designing:
`signoff sim signoff/pewlc.toml BENCH --corner tt`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending with its reason; pewlc is not signed off while any row is.

## Tools it needs

- `signoff`, the sign-off command installed on this machine (`signoff help`): it judges every row of
  the specification (signoff/pewlc.limits.toml, a copy of the locked limits) on the benches, and
  the drawn blocks' DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off.
- ngspice 45 with XSPICE and d_cosim (the whole-circuit bench runs the FSM on Icarus inside it),
  xschem (netlists the leaf cells), Magic (draws the layouts, layout/*.tcl) and Netgen (signoff's
  LVS), Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD and the stock OpenROAD flow in
  $FLOW_HOME (the FSM's flow), the sky130A kit in $PDK_ROOT; KLayout's Python module
  ($PYTHON_EXE) draws the layout pictures (`make layout-png`).
- Python 3 with numpy, scipy, matplotlib and pytest (installed by .ci/run): the sizer imports numpy
  and scipy, its convergence plot matplotlib.

A make target stops with `error: TOOL is not installed` when one of these is missing.

## Using the core

- Ports of the analog macro (spice/pewlc.spice): VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3..B0
  T3..T0 STROBE CMPQ. IBIAS takes 50 uA from a reference; VREFP and VREFN come from the reference
  block (their difference sets the threshold, see docs/review.md, R2); T3..T0 and STROBE come from
  pewlc_cal; B3..B0 is the band code (a high bit adds capacitance: band 0 is the highest frequency).
- pewlc_cal (rtl/pewlc_cal.sv): clk (50 MHz), rst_n, en, cmp in; tail[3:0], strobe, done out. EN is
  the same enable as the macro's: while EN is low the FSM is held in reset (tail 0, done 0), and each
  rise of EN starts a calibration, done 43 or 44 clock cycles later.
- DONE and the tail code are valid only for the band code they were found at: after a band change,
  take EN low then high (or reset) so that the tail code is calibrated again.

## Repository

| folder | what |
|---|---|
| xschem/ | the leaf cells: pewlc_xcp, pewlc_dac, pewlc_bank, pewlc_det, pewlc_cmp |
| layout/ | one Magic Tcl script a drawn block: pewlc_xcp, pewlc_dac, pewlc_bank (`make layout`, into build/layout) |
| spice/ | pewlc.spice (the macro above the leaves), coil.spice (the coil model), pewlc_cal_cosim.spice (the FSM in ngspice), merge_parallel.py (the extracted netlists' parallel fingers as one instance with m, `make extracted`) |
| benches/ | ngspice decks, one a bench: band, startup, whole (and whole_b0, whole_b15, bandchange), trip, pnoise, pushing; the drawn blocks' own: xcp_gm, dac_dc, bank_c; records: headroom, tailsweep, trip_cmp |
| rtl/, tb/, flow/ | the calibration FSM, its benches, its OpenROAD flow |
| sizer/ | the Cuckoo Search sizer (python3 -m sizer) and its benchmark (python3 -m sizer.benchmark) |
| signoff/ | the sign-off configurations (pewlc.toml, pewlc_crossings.toml, and the drawn blocks' pewlc_xcp.toml, pewlc_dac.toml, pewlc_bank.toml), the locked limits' copy, the pending list |
| tests/ | the sizer's and the netlist merge's tests; tests/cases (inputs the project writes), tests/faults (planted faults) |
| runs/ | recorded runs: the sizer's (runs/sizer), the sweeps (runs/sweep), the crossings (runs/crossings) |
| docs/ | design notes, review table, the detector and comparator's notes, the layouts' pictures (docs/layout, drawn by docs/layout/render.py) |

## Performance

- `bash .ci/run` in a fresh clone (its installs, then `make test`: netlists, the FSM's build, 44
  sizer tests, both sign-off configurations with their planted faults) on this machine's 8 cores:
  11.5 minutes wall, 57 core-minutes, on 2026-12-25. The sign-off run of signoff/pewlc.toml is
  9.5 minutes of it (the three whole-circuit corners, the band-edge and band-change benches, 30
  mismatch samples of the trip bench, the flow), the crossings 1.1.
- The sizer: 11.2 s (first run) and 12.5 s (second run) of one core per candidate and corner,
  so 34 to 38 s a candidate over the three corners; 6 workers ran a generation of about 57
  candidates in 5 to 6 minutes (runs/sizer/README.md).
- One whole-circuit run (1 us with the FSM in Icarus) takes 4 to 5 minutes of one core; the band
  bench (16 bands, 380 ns) about 3.
