# Detector and comparator: design notes (pewlc_det, pewlc_cmp, trip bench)

Every figure here is from the **schematic** (xschem netlists in build/xschem, sky130 models supplied by
signoff). Nothing here is extracted; nothing is a model.

## The circuits

**pewlc_det** (xschem/pewlc_det.sch). Ports OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS.
- DET: followers MF1, MF2 (nfet_01v8 W 8 L 0.5, one instance each, two fingers since the layout, design notes 29), gates AC-coupled to OUTP/OUTN by
  CC1/CC2 (cap_mim_m3_1 20 x 20 um, about 0.8 pF) and biased at VREFN by RB1/RB2 (res_high_po W 0.35
  L 15, about 13 kohm: bias time constant about 11 ns, 20 or less). Sources on the hold capacitor CHD
  (3 units of 20 x 20 um, about 2.4 pF) with the sink MSD1 (one finger of a DAC unit, nfet_01v8 W 4 L 0.5 on NBIAS,
  about 17 uA, 18.3 uA since the DAC's reference narrowed, design notes 28).
- REP: a full replica: MR1, MR2 with gates at VREFP through RB3/RB4 and CC3/CC4 to VSS, hold CHR and sink
  MSR1 equal to DET's (R3).
- Threshold, differential peak: 2 [(VREFP - VREFN) + dc] / a. Measured a = 0.984 (tt), 0.986 (ss_cold),
  0.981 (ff_hot); dc = 127 mV at tt (from the calibrated trip below).
- The kit's MIM side is at most 20 um (KLayout deck rule capm.6), hence units of 20 x 20.

**pewlc_cmp** (xschem/pewlc_cmp.sch). Ports INP INN STROBE Q VDD VSS.
- Strobe buffer: two inverters I1 (the only load on the driver, R5) and I2 make CK; a third inverter
  I3 makes CKB, because the latch is the PMOS-input (flipped) StrongARM and needs the inverted clock on
  its tail and reset switches: three inverters (input inverter, buffer, clock driver), where the plan
  has two.
- Why PMOS inputs: DET and REP sit at 0.29 to 0.38 V (a Vgs with body effect below VREFP); an NMOS pair
  would need them near 0.8 V, and so VREFP above the 1.62 V supply at ss_cold.
- StrongARM: tail MT pfet W 4 L 0.15 (gate CKB), inputs M1/M2 pfet W 16 L 0.5 (nf 4, one instance
  each, area 8 um2, pair Vth sigma about 2.9 mV from the kit's 5.86 mV um per device), cross-coupled
  M3/M4 pfet W 2 L 0.15 and M5/M6 nfet W 1 L 0.15, reset switches MR1..MR4 nfet W 0.65 L 0.15 on X1 X2
  OA OB. Evaluates while STROBE is high.
- Kickback dummies MD1/MD2: pfet W 14 L 0.5 (nf 2), gate on INP/INN, source and drain on CKB. As the
  strobe rises, the input pair's channel forms and draws charge from INP/INN; the dummies' channels
  vanish as CKB falls and return about the same charge. Without them DET and REP moved 19.5 mV at the
  strobe on a 1 pF hold (tt); with them, on 2.4 pF, 1.3 mV or less at the three corners.
- Equal inverters IA/IB on OA/OB, NAND SR latch (L1, L2), output inverter IQ from Q1 and a dummy ID on
  Q2 for equal load. Q high when INP > INN; reset leaves both set/reset inputs high, so Q holds while
  STROBE is low.
- Every MOSFET carries the kit symbols' ad/as/pd/ps expressions. Only nfet_01v8, pfet_01v8,
  cap_mim_m3_1 and res_high_po are used.

## The bench (benches/trip.sp)

pewlc_det + pewlc_cmp + pewlc_dac (IBIAS 50 uA from the bench, every bit off, EN low). The tank is a
2.45 GHz differential sine behind 150 ohm a side (300 ohm differential). VREFP/VREFN from bench sources
through 1 kohm and 10 pF. STROBE: pulse, 100 ps edges, through 100 ohm; Q loaded by 5 fF.
One run = one mismatch sample: a 9-step binary search on the source amplitude (0.7 to 1.5 V, final
interval 1.6 mV of swing) by alterparam + reset. Each step: op, then 63 ns transient (settle 50 ns,
strobe 50 to 55 ns, Q read at 56 ns, the RF cancelled exactly at 140 periods for the droop). The
swing is measured at OUTP-OUTN (rms x sqrt 2 over 49 periods), not at the source. About 35 s a run.

**References: VREFP = 1.050 V, VREFN = 0.640 V (VREFP - VREFN = 0.410 V)** since the DAC's reference
changed (design notes 34); first chosen as VREFN = 0.635 V (0.415 V), set from the
30-sample mean at tt (1096.1 mV with VREFN = 0.637 V; 2/a = 2.03 mV of swing per mV of reference).

Printed figures:
- `trip_mv`: the trip **error**, trip point minus the design threshold 1100 mV, in mV of differential
  peak swing. signoff's statistic "3sigma" judges mean - 3 sigma and mean + 3 sigma each against the
  row's max of 80 (signoff/checks/spec.py; a value under a lone max only by its sign fails), so a
  printed trip point of about 1100 can never pass: the first 30-sample run, which printed the trip
  point itself, was judged 1131.3 mV against 80.
- `trip_abs_mv`: the trip point itself.
- `trip_vth_drift_uv`: |vth(last step) - vth(first step)| of the REP follower MR1 plus that of the
  comparator input M1, both from the op of each step (same DC in every step). 0 in every run: the
  mismatch draw is kept across alterparam and reset. Across samples it differs (MR1 0.6962 V in
  sample 1, 0.6990 V in sample 2), so mismatch is on.
- `trip_kick_det_mv`, `trip_kick_rep_mv`: average of DET (REP) over two RF periods after the strobe
  (50.6 to 51.4 ns) minus over two periods before it (48.8 to 49.6 ns); the averages cancel the ripple.
- `trip_ripple_mv`: DET max - min over two RF periods before the strobe, at the final step.
- `trip_droop_mv_ns`: DET slope 1 to 4 ns after the RF is removed.
- `trip_ratio_a`, `trip_det_v`, `trip_rep_v`.

## Results (schematic)

Nominal runs, no mismatch (commands from the project root):

    signoff sim signoff/pewlc.toml trip --corner tt --samples 0 -j 1
    signoff sim signoff/pewlc.toml trip --corner ss_cold --samples 0 -j 1 --out build/signoff/trip_ss_cold
    signoff sim signoff/pewlc.toml trip --corner ff_hot --samples 0 -j 1 --out build/signoff/trip_ff_hot

| corner | trip point mV | vs tt mV | kick DET / REP mV | ripple mV | droop mV/ns | a | DET, REP V |
|---|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 1102.6 | 0 | -0.01 / -0.16 | 1.41 | 6.3 | 0.984 | 0.343 |
| ss_cold 1.62 V -40 C | 1073.8 | -28.8 | -1.06 / -1.07 | 1.23 | 5.4 | 0.986 | 0.292 |
| ff_hot 1.98 V 85 C | 1124.8 | +22.2 | 0.82 / 1.13 | 1.59 | 7.3 | 0.981 | 0.384 |

Systematic spread -28.8 / +22.2 mV about tt: inside +-35 mV (R2). Kickback 2 mV or less, ripple 5 mV
or less, droop 3 mV/ns or more at all three.

Mismatch at tt, 30 fixed-seed samples:

    signoff sim signoff/pewlc.toml trip --corner tt --samples 30 -j 3

- with VREFN = 0.637 V (the run that set the reference; trip_mv then printed the trip point):
  mean 1096.1 mV, sigma 11.8 mV, **3 sigma 35.3 mV** (range 1068.5 to 1116.5 mV); kick DET -0.33..0.11
  mV, REP -0.24..0.17 mV; ripple 1.37..1.48 mV; droop 5.9..6.8 mV/ns; vth drift 0 in all 30.
- with VREFN = 0.635 V and trip_mv as the error (the design as it stands):
  `signoff sim signoff/pewlc.toml trip --corner tt --samples 30 -j 3 --out build/signoff/trip_mc30b`
  gives trip point mean 1100.5 mV, sigma 11.7 mV, **3 sigma 35.0 mV**; the row trip_3sigma is met on
  the schematic: mean - 3 sigma = -34.5 mV, mean + 3 sigma = 35.5 mV, against at most 80. Range
  1073.1 to 1121.1 mV; kick DET -0.24..0.13 mV, REP -0.27..0.10 mV; ripple 1.37..1.48 mV; droop
  5.9..6.8 mV/ns; a 0.9834..0.9836; vth drift 0 in all 30. About 28 s of one core a sample.

200 samples: not run (time). It takes about 200 x 35 s of one core.

Comparator alone (benches/trip_cmp.sp, a record deck, the bench trip_cmp of
runs/records/pewlc_records.toml; run here with plain ngspice on the deck that signoff writes for the corner, cells
from build/xschem/pewlc_cmp.spice): decision time from the strobe's 50% to Q's 50% at 1 mV overdrive,
both polarities, inputs through 1 kohm onto 2.4 pF, common mode 0 to 0.9 V in 50 mV steps:

| corner | worst decision at DET/REP level | range deciding within 5 ns | spare above / below DET, REP |
|---|---|---|---|
| ss_cold | 1.70 ns at 0.30 V | 0 to 0.45 V (0.50 V fails) | 0.16 / 0.29 V |
| tt | 0.92 ns at 0.35 V | 0 to 0.80 V | 0.46 / 0.34 V |
| ff_hot | 0.67 ns at 0.40 V | 0 to 0.90 V (whole grid) | 0.52 / 0.38 V |

The design failures met on these two blocks are in docs/design-notes.md (section 10).

## Open points

- The strobe buffer has three inverters, not the two of the plan: the PMOS-input latch needs the
  inverted clock as well. The strobe still meets only the cell's own input inverter (R5).
- Mended: at the strobe the input pair's channel formed while X1/X2 floated, and drew its charge
  from them: they dipped to -0.636 V for about 100 ps at tt, which forward-biased the reset
  switches' drain junctions next to the detector's hold nodes. The reset switches MR1/MR2 now take
  CKBD, CKB delayed by two inverters (165 ps at the fall at tt, the first with L 0.5), so the channel charge
  comes from VSS through them while the tail turns on. trip_cmp prints cmp_x_min_v, the lowest
  X1/X2 over all its runs (`signoff sim runs/records/pewlc_records.toml trip_cmp --corner ss_cold,tt`,
  schematic, 2026-12-25): -0.147 V at tt, -0.091 V at ss_cold. The decision at the DET/REP level
  took 0.95 ns at tt (0.92 before) and 1.75 ns at ss_cold (1.70 before); the input ranges did not
  move (0 to 0.80 V at tt, 0 to 0.45 V at ss_cold).
- benches/trip_cmp.sp is a record bench with no row (runs/records/pewlc_records.toml, outside CI). It
  prints cmp_range_lo_v and cmp_range_hi_v only; a decision-time figure at the operating level is
  in its log as "vcm V tdec_ns T".
- The real strobe is not locked to the RF phase: DET ripple (1.2 to 1.6 mV) adds up to about +-3 mV of
  swing-referred scatter that this bench, with its locked phase, does not show.
- Wire loads: none added in these cells; the detector's load on the tank is the series of CC and the
  follower gate, about 20 to 30 fF a side.
