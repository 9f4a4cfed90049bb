# Detector and comparator: design notes (pewlc_det, pewlc_cmp, trip bench)

Every figure here is from the **schematic** (xschem netlists in build/xschem, sky130 models supplied by
signoff). Nothing here is extracted; nothing is a model.

## The circuits

**pewlc_det** (xschem/pewlc_det.sch). Ports OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS.
- DET: followers MF1, MF2 (nfet_01v8 W 8 L 0.5, one instance each, two fingers since the layout,
  design notes 29), gates AC-coupled to OUTP/OUTN by CC1/CC2 (cap_mim_m3_1 20 x 20 um, about 0.8 pF)
  and biased at VREFN by RB1/RB2 (res_high_po W 0.35 L 15, about 13 kohm: bias time constant about
  11 ns, 20 or less). Sources on the hold capacitor CHD (3 units of 20 x 20 um, about 2.4 pF) with
  the sink MSD1 (nfet_01v8 W 6 L 1, two fingers, on NBIAS, about 20 uA).
- REP: MR1, MR2 with gates at VREFP through RB3/RB4 and CC3/CC4 to VSS, and the hold CHR, the same
  as DET's (R3). Its sink MSR1 (W 24 L 1, eight fingers of MSD1's) carries four times MSD1's current,
  so the replica runs at about the class-C follower's peak current density and the class-C offset
  drifts with it over the corners (design notes 40).
- Threshold, differential peak: 2 [(VREFP - VREFN) + dc] / a. Measured a = 0.983 (tt), 0.985
  (ss_cold), 0.980 (ff_hot); dc about 49 mV at tt (from the calibrated trip below; 127 mV with the
  replica's sink equal to DET's).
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

## The trip bench (benches/trip.sp)

The macro drives the detector: pewlc_xcp, pewlc_dac and pewlc_bank from their merged extractions in
the top cell's wiring, the detector and comparator from their schematics, the coil, 20 fF a side at
the divider's taps, the benches' fixture (IBIAS, VREFP and VREFN through their source impedances).
Band code 15, tail code 12, EN high from 2 ns. One run is one mismatch sample, about 60 s of one
core at 20 ps largest step:

1. Hold A, IBIAS 50 uA to 120 ns: the swing, (max - min)/2 of V(OUTP) - V(OUTN), and DET - REP
   averaged over the last 10 ns.
2. Hold B to 190 ns, IBIAS set where DET - REP should reach -40 mV (about 6 mV a microampere), at
   least 2 uA away from hold A. NBIAS (20 kohm, 1 pF in the DAC) and the tank's amplitude take tens
   of nanoseconds to settle after an IBIAS step, which is why the holds are long.
3. A ramp of IBIAS that would carry DET - REP 90 mV up in 120 ns, with a 3 ns strobe every 6 ns.
   Each decision brackets the comparator's threshold by DET - REP averaged over 0.44 ns from its
   strobe's rise; the lag of DET behind the ramp does not bias it.
4. The trip point is the swing at the middle of that bracket on the line through holds A and B.

Printed: `trip_mv` (the trip point less the design threshold of 1100 mV, judged by trip_3sigma at
tt and trip_3sigma_corners at every corner, 3 sigma about the mean of 30 samples), `trip_abs_mv`,
`trip_cmp_mv` (the comparator's threshold in DET - REP), `trip_res_mv` (the bracket's width in swing,
about 12 mV, so each sample's trip point is known to about +-6 mV), `trip_slope` (DET - REP against
the swing, 0.33 to 0.36).

**References: VREFP = 1.132 V, VREFN = 0.640 V (VREFP - VREFN = 0.492 V)**, set from the 30-sample
mean at tt on this bench (2.22 mV of swing a millivolt of VREFP).

benches/trip_sine.sp (the record bench trip_sine of runs/records/pewlc_records.toml) keeps the
earlier bench: the detector and comparator alone, a 2.45 GHz differential sine behind 150 ohm a
side, a 9-step binary search on the amplitude. It prints the kick on DET and REP at the strobe,
the ripple, the droop and a, and set beside benches/trip.sp it gives the share of the tank's
waveform in the trip point.

## Results (schematic detector and comparator)

30 fixed-seed samples a corner on benches/trip.sp (`signoff sim signoff/pewlc.toml trip --corner
tt,ss_cold,ff_hot --samples 30`, 2026-12-27):

| corner | mean, mV | 3 sigma, mV | mean - 3 sigma .. mean + 3 sigma, mV |
|---|---|---|---|
| tt 1.8 V 27 C | 0.0 | 41.9 | -41.8 .. +41.9 |
| ss_cold 1.62 V -40 C | -16.3 | 43.0 | -59.3 .. +26.6 |
| ff_hot 1.98 V 85 C | +3.9 | 58.5 | -54.6 .. +62.4 |

Without mismatch, benches/trip_sine.sp (`signoff sim runs/records/pewlc_records.toml trip_sine
--corner tt,ss_cold,ff_hot --samples 0`, 2026-12-27):

| corner | trip point mV | vs tt mV | kick DET / REP mV | ripple mV | droop mV/ns | a | DET, REP V |
|---|---|---|---|---|---|---|---|
| tt | 1096.3 | 0 | 0.08 / 0.70 | 1.53 | 8.0 | 0.983 | 0.321 |
| ss_cold | 1089.2 | -7.1 | -0.97 / -0.35 | 1.42 | 7.8 | 0.985 | 0.271 |
| ff_hot | 1097.0 | +0.7 | 0.77 / 1.99 | 1.66 | 8.6 | 0.980 | 0.361 |

Kickback 2 mV or less, ripple 5 mV or less, droop 3 mV/ns or more at all three. With the replica's
sink equal to DET's the same bench spread -30.3 / +20.7 mV about tt. Which devices the spread at
ff_hot comes from, and the comparator sizes tried, are in docs/design-notes.md (note 40).

Comparator alone (benches/trip_cmp.sp, a record deck, the bench trip_cmp of
runs/records/pewlc_records.toml; run here with plain ngspice on the deck that signoff writes for the corner, cells
from build/xschem/pewlc_cmp.spice): decision time from the strobe's 50% to Q's 50% at 1 mV overdrive,
both polarities, inputs through 1 kohm onto 2.4 pF, common mode 0 to 0.9 V in 50 mV steps; the spare
column takes DET and REP from trip_sine above:

| corner | worst decision at DET/REP level | range deciding within 5 ns | spare above / below DET, REP |
|---|---|---|---|
| ss_cold | 1.70 ns at 0.30 V | 0 to 0.45 V (0.50 V fails) | 0.18 / 0.27 V |
| tt | 0.92 ns at 0.35 V | 0 to 0.80 V | 0.48 / 0.32 V |
| ff_hot | 0.67 ns at 0.40 V | 0 to 0.90 V (whole grid) | 0.54 / 0.36 V |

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
- The real strobe is not locked to the RF phase, and neither is the trip bench's: DET ripple (1.4 to
  1.7 mV) adds up to about +-3 mV of swing-referred scatter, which is in its samples. The sine
  record, with its locked phase, does not show it.
- Wire loads: none added in these cells; the detector's load on the tank is the series of CC and the
  follower gate, about 20 to 30 fF a side.
