# pewlc review table

Each finding of the plan's design reviews, with the test or the recorded run that shows it closed,
or plainly open. The first two tables were closed before any block was drawn, so their figures are
from the schematic (xschem netlists of build/xschem with the kit's models) and name the run that
made them; the third table's figures say whether they come from the schematic or from the
extracted blocks (pewlc_xcp, pewlc_dac and pewlc_bank are drawn; pewlc_det and pewlc_cmp are not).
Commands run from the project's root; "the sign-off run" is `signoff run signoff/pewlc.toml` as CI
runs it (its table is in the README).

## First review of the architecture (R1 to R9)

| ID | finding | status | test or recorded run |
|---|---|---|---|
| R1 | nothing starts the oscillator | closed | The coil model (spice/coil.spice) carries its resistor's thermal noise, 0.226 nV/sqrt(Hz) at 300 K and at the run's temperature, seeded by the run's seed, on for the whole run, in every transient with a tank; no .ic, no pulse. It is a sum of 40 tones in 1.6 to 3.6 GHz, not trrandom (design notes 4). The startup bench prints the noise it used (noise_nv_rthz, noise_rms_uv); the whole bench oscillates from reset at every corner (sign-off run). The run with the source removed, `signoff sim signoff/pewlc.toml startup --corner tt --at coil_noise=0` (hand-sized core, before the sizer): the core still started, 33.0 ns against 28.6 ns with the noise, from ngspice's rounding, which breaks the symmetry; the plan's failing case (no start) did not appear in ngspice 45 here. The noise source is kept: it makes the start physical and repeatable by seed instead of an accident of rounding. |
| R2 | the threshold is 2[(VREFP - VREFN) + dc]/a | closed | VREFP - VREFN = 0.415 V (1.050 and 0.635 V, benches/fixture.spice), set once from the trip bench's 30-sample mean at tt. Trip point without mismatch, `signoff sim signoff/pewlc.toml trip --corner C --samples 0`: tt 1102.6 mV, ss_cold 1073.8 mV (-28.8), ff_hot 1124.8 mV (+22.2); systematic spread inside +-35 mV. a = 0.981 to 0.986, dc 127 mV at tt (docs/notes-det-cmp.md). |
| R3 | REP had no hold capacitor | closed | REP is a full replica of DET: same 2.4 pF hold, same one-unit sink (xschem/pewlc_det.sch). The trip bench prints the disturbance at the strobe: DET -0.01 / REP -0.16 mV (tt), -1.06 / -1.07 (ss_cold), 0.82 / 1.13 (ff_hot); each 2 mV or less. |
| R4 | the trip budget referred offsets by 2, not 2n/a | closed | Separate instances for every matched device; followers nfet W 8 L 0.5, comparator inputs pfet W 16 L 0.5. The 200-sample run outside CI, `signoff sim signoff/pewlc.toml trip --corner tt --samples 200` (2026-12-25, the final core): sigma 13.3 mV, trip error -35.5 to +44.4 mV (mean -/+ 3 sigma), met against 80 mV; trip_vth_drift_uv 0 in all 200. trip_3sigma in CI, 30 samples at tt: trip error -34.5 to +36.9 mV (mean - 3 sigma to mean + 3 sigma) against at most 80 mV; the helper run that set the references gave sigma 11.7 mV (docs/notes-det-cmp.md) (sign-off run). |
| R5 | the FSM's strobe drove the StrongARM's gates from the bridge | closed | Read in the whole bench's netlist (benches/whole_circuit.spice, spice/pewlc.spice, spice/pewlc_cal_cosim.spice): the bridge outputs T3..T0 drive only pewlc_dac's input inverters (MIN/MIP k), STROBE drives only pewlc_cmp's input inverter I1, DONE drives no cell; CMPQ comes from the comparator's output inverter into an input bridge. pewlc_cmp's strobe buffer has three inverters (input, buffer, and the inverted clock that its PMOS-input latch needs), where the plan had two. |
| R6 | the frequency plan left out the MIM edge term | closed at the three corners and at the crossings, on the schematic and again on the extracted blocks | Band bench (16 codes in one run, tail code 8), sign-off run: band 0 at 2.6275 GHz or more (ff_hot), band 15 at 2.2619 GHz or less (ff_hot), steps 19.7 to 40.5 MHz, no inversion (tt, ss_cold, ff_hot). Crossings (runs/crossings/README.md): before the mend, band 15 at 2.3219 GHz at ss_caplow (over 2.30) and band 0 at 2.6092 GHz at ff_caphigh; mended (design notes 12) and kept as rows in signoff/pewlc_crossings.toml: band 0 at 2.6217 GHz or more, band 15 at 2.2874 GHz or less, steps 19.3 to 39.0 MHz (make test). On the extracted blocks (pewlc_xcp, pewlc_dac, pewlc_bank drawn), the layout added about 217 fF to the tank and the coverage was re-centred (design notes 18): band 0 at 2.6343 GHz or more and band 15 at 2.2608 GHz or less at the three corners, 2.6245 and 2.2819 GHz at the crossings, steps 18.1 to 43.1 MHz (make test of 2026-12-25). |
| R7 | the complementary stack may not fit 1.62 V at -40 C | closed | Measured first, `signoff sim signoff/pewlc.toml headroom --corner ss_cold,tt,ff_hot` (benches/headroom.sp, tail code 15): at ss_cold |Vgs,p| 1.131 V, Vgs,n 0.982 V, V_tail 0.342 V: a DC-coupled stack would need 2.45 V against 1.62 V; outputs at 0.489 V, Vds,n 0.147 V (the NMOS pair in triode at full code). At tt 0.979 + 0.919 + 0.377 = 2.27 V against 1.80 V; at ff_hot 2.06 V against 1.98 V. The stack did not fit (2.0 V needed at ss_cold already with the first hand sizes, design notes 1), so the NMOS pair's gates are AC-coupled and biased from a replica, as planned. startup row at ss_cold: 31.4 ns (sign-off run). |
| R8 | the sizer's start-up transient was shorter than the figure it scores | closed | 200 ns from the EN edge at tail code 15 (sizer/candidate.control), scoring settle to 75 ns. The recorded run prints settle per corner for its best point (runs/sizer/best_figures.csv): 25, 31 and 23 ns at tt, ss_cold and ff_hot (second run, before the crossings' mend); the startup bench: 25.1, 31.4 and 22.2 ns (band 15, tail code 15, sign-off run, after the mend). They agree within 5% (within 20% asked). |
| R9 | the sizer could not tell a dead candidate from a garbled log | closed | Three outcomes by positive markers (sizer/ngspice.py); one test case for each in tests/cases/sizer/logs (result, infeasible, and the errors: truncated, garbled, nan, error exit, missing), run by tests/test_sizer_outcomes.py in CI. |

## Second review of the plan (cases 1 to 5)

| case | finding | status | test or recorded run |
|---|---|---|---|
| 1 | calibration could run on a disabled oscillator and lock in code 15 | fixed | pewlc_cal has an en input, the same EN as the DAC's: EN low holds it in reset (tail 0, done 0), EN's rise passes the reset synchroniser, and each rise starts a calibration (rtl/pewlc_cal.sv). The logic bench (tb/pewlc_cal_tb.sv, row fsm_bench) runs reset released before EN, EN dropped mid-run and EN low then high; the co-simulation hand test (tests/cases/cosim/run.sh) releases reset before EN. The whole benches apply EN before reset; bandchange takes EN low then high. |
| 2 | calibrated swing checked only at band 8 | fixed: rows added | Benches whole_b0 and whole_b15 (the whole circuit at band codes 0 and 15) and the rows edge_swing_b0 and edge_swing_b15 (0.8 to 1.4 V, every corner) in signoff/pewlc.toml: band 0 1.043 to 1.121 V, band 15 1.047 to 1.085 V (band 15 at ss_cold saturates at code 15 with 1.047 V); all met. |
| 3 | a band change after calibration takes the swing out of range | rule defined; fixed: row added | The rule: DONE and the tail code hold only for the band they were found at; a band change must be followed by EN low then high, or a reset (rtl/pewlc_cal.sv header, README). Bench bandchange: calibrate at band 0, change to band 15, EN low then high, calibrate again; row recal_swing (0.8 to 1.4 V, tt): band 0 calibrated to 1.045 V; on band 0's code, band 15 swings 0.725 V, below 0.8 V (the case held); after EN low then high, code 12 and 1.057 V at 2.221 GHz, DONE again at 2005 ns; DONE was 0 while EN was low. |
| 4 | band coverage proved at a tail code calibration never selects | fixed: rows added | Rows edge_freq_b0 (at or above 2.60 GHz) and edge_freq_b15 (at or below 2.30 GHz), every corner, at the code that calibration selects (benches whole_b0, whole_b15): band 0 at 2.626 GHz or more (ff_hot), band 15 at 2.262 GHz or less (ff_hot), at codes 8 to 9 (band 0) and 12 to 15 (band 15); the case did not hold for this design, and the rows stay. |
| 5 | the trip search could redraw mismatch at every amplitude | already handled, and checked | The sign-off keeps one mismatch draw across alterparam and reset within a run; the trip bench prints trip_vth_drift_uv, the change of the REP follower's and the comparator input's threshold between the first and last step of the search: 0 in every one of the 30 samples, while the thresholds differ between samples (docs/notes-det-cmp.md). |

## Review of the first landing, and the second review's R10 to R14

| ID | finding | status | test or recorded run |
|---|---|---|---|
| start-up window | benches/startup.sp took its final value from 140 to 160 ns, inside the window it judged | fixed | The run lasts 260 ns and the final value comes from 220 to 260 ns; settling is still judged against 150 ns after EN (design notes 15). The startup row in CI, on the extracted blocks at every corner and at the crossings. |
| comparator dip | pewlc_cmp's X1/X2 dipped to -0.64 V at the strobe, forward-biasing a drain junction | fixed at the cause | The reset switches of X1/X2 take CKB delayed by two inverters (design notes 14). benches/trip_cmp.sp prints cmp_x_min_v: -0.147 V at tt, -0.091 V at ss_cold (schematic, `signoff sim signoff/pewlc.toml trip_cmp --corner ss_cold,tt`); trip_3sigma in CI with the mended comparator. |
| FSM on the model | the FSM bench compared with synthetic tables, not the model | fixed | The model bench's row model_fsm (R14). |
| DAC matching | the binary search needs the swing not to fall as the code rises; nothing bounded the DAC's smallest step under mismatch | row added | Row dac_step_min (signoff/pewlc_dac.toml): the smallest current step of the extracted DAC (per finger), 30 fixed-seed mismatch samples at tt, each at least 133 uA (half an LSB); benches/dac_dc.sp prints step_7_8_ua, the 7-to-8 carry, too. `signoff run signoff/pewlc_dac.toml` (2026-12-25, make test): smallest step 237.0 uA at sample 9 of 30 (the 7-to-8 carry there too). Without mismatch, `signoff sim signoff/pewlc_dac.toml dac_dc --corner tt,ss_cold,ff_hot --samples 0`: 255.3, 252.5 and 257.0 uA, every step equal (the units are identical and only capacitance is extracted). |
| R10 | the tail sweep read each code one slot early | fixed | benches/tailsweep.sp: code k from 20 + 60 (k - 1) ns, and each window reads T3..T0 back and stops the run when the code differs (design notes 16). tt, schematic: every code read back right, tail 8 at 0.855 V against the band bench's 0.846 V at tail 8. runs/sweep/sweep.csv made again by `make sweep` on the extracted blocks. |
| R11 | a circuit fault on a drawn block must reach the simulated netlist | fixed | tests/faults/xcp_coupling_swapped.patch patches xschem/pewlc_xcp.sch and layout/pewlc_xcp.tcl alike (each coupling capacitor lands on the other gate bus), built by `make netlists layout extracted`; the layout still matches the schematic (signoff extract), and the startup row fails on the extracted netlist (the faults check of signoff/pewlc.toml in CI). |
| R12 | model_freq would compare the model with its own parameters | fixed | The model bench (benches/model.py, command bench `model` of signoff/pewlc.toml) takes the model's parameters from the band sweep (tail code 8) and the tail sweep (band code 8) on the extracted blocks, then runs the core again, apart (benches/model_core.sp), at bands 0, 8 and 15 at the codes the logic chose on the model, reading the codes back; model_freq compares the model with that run. Sign-off run: 0.226 % (tt), 0.436 % (ss_cold), 0.061 % (ff_hot), at most 1 %; the largest error is band 15 at ss_cold, where the calibrated code 15 pulls the core 0.44 % below its tail-8 frequency. The model bench prints its own figures (f_b0_ghz, f_b15_ghz, code_b0, code_b8, code_b15), and the circuit fault tests/faults/bank_bit1_one_unit.patch moves f_b15_ghz from 2.2222 to 2.2484 GHz at tt (`make fault-model`: the model bench on a patched copy at tt, run 2026-12-25; model_freq there 0.27 %, the model following the faulty core); in CI that fault is caught by band_step_min at every corner (-2.07 to -1.52 MHz, an inversion). |
| R13 | the model's swing would not depend on the band | fixed | The model's swing at band b and tail code t is the tail table read at r_b t, r_b from the band sweep's swing (model/pewlc_vco.va; design notes 21, where the first form, the table times a swing ratio, put band 15 6 % low at tt and one code off). Sign-off run, the model against the core at the calibrated codes: swing within 0.77 % (tt), 2.34 % (ss_cold), 1.20 % (ff_hot). The model's calibrated codes beside the whole circuit's (runs/model/calibration.csv, from the same run): tt 8, 10, 12 at bands 0, 8, 15, as the transistors; ss_cold 9, 13, 15 against 9, 12, 15; ff_hot 8, 10, 11 against 8, 10, 12. The two differences are the detector's trip point, which the model leaves out: it calibrates to 1.10 V, the detector trips at 1073.8 mV at ss_cold and 1124.8 mV at ff_hot (runs/budget/trip.csv). |
| R14 | the FSM-on-model comparison had no per-corner tables | fixed | Inside the model bench at each corner: the model is run at every band code and tail code (benches/model_va.sp), and pewlc_cal in Icarus (tb/pewlc_cal_model_tb.sv) calibrates it at every band code and at 0.95, 1.10 and 1.25 V, each against the exhaustive sweep of the model's own table: row model_fsm (signoff/pewlc.toml), 0 failures in 48 calibrations at each of tt, ss_cold and ff_hot (sign-off run). The synthetic tables stay for the locked fsm_bench and fsm_reset rows. |
| model-moving fault | a circuit fault must move a figure of the model | added | tests/faults/bank_bit1_one_unit.patch: bit 1 of the band bank given one unit in the schematic and the layout script alike (LVS still matches); caught by band_step_min at every corner in CI; moves the model bench's f_b15_ghz by +26 MHz (R12). |
| repeated bench code | the model bench's FSM run repeated the logic bench's loop model (clock, comparator, exhaustive answer); the budget's configuration copied signoff/pewlc.toml's cells | fixed | tb/pewlc_cal_loop.svh, included by tb/pewlc_cal_tb.sv and tb/pewlc_cal_model_tb.sv (the logic bench still runs 281 calibrations with 0 failures, and 1124 with the FSM fault); runs/budget/pewlc_budget.toml includes signoff/pewlc.toml and adds only its four corners (tt_caplow's band 15 the same 2.2763 GHz as recorded). The model bench runs the band and tail sweeps again at each corner although the band bench runs the band sweep too: benches share no results, so the model's parameters come from its own runs (about 5 core-minutes a corner). |
| layout fault | none yet | added | tests/faults/bank_unit_left_as_dummy.patch: a slot of bit 3's group left among the bank's dummies in layout/pewlc_bank.tcl; caught by the LVS check of signoff/pewlc_bank.toml (its faults check in CI). |
