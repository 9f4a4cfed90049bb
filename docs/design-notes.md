# pewlc design notes

Each design failure met so far, with its cause and its fix, in the order met. Figures name the run
that made them and whether they come from the schematic, the extracted layout or the model. Notes 1
to 16 were met before any block was drawn: their figures are from the schematic (xschem netlists of
build/xschem with the kit's models from libs.tech/combined) unless they say otherwise. From note 17
on, pewlc_xcp, pewlc_dac and pewlc_bank are drawn, and each figure says whether it is from their
extracted layouts or from the schematic; the model is not built yet.

## 1. The complementary stack does not fit 1.62 V at -40 C (design review R7)

- Seen: operating point of diode-connected devices at 2 mA each (half of the 4 mA tail), ss, -40 C,
  1.62 V, one ngspice run a size: |Vgs,p| = 1.03 V (pfet_01v8 W 400 L 0.15) and Vgs,n = 0.83 V
  (nfet_01v8 W 160 L 0.15); with 0.15 V of DAC compliance the stack needs 2.0 V. At tt, 1.8 V and
  27 C it is 0.84 + 0.76 + 0.15 = 1.75 V. Wider devices gain little: the pfet's threshold dominates.
- Cause: the kit's pfet_01v8 threshold at the slow, cold corner.
- Fix: the plan's fallback. The NMOS pair's gates are AC-coupled from the opposite outputs (MIM,
  about 0.3 pF, five times the gate capacitance) and biased from a replica on NBIAS through 20 kohm
  of res_high_po. The DC path is |Vgs,p| + Vds,n + V_tail only; the output common mode is
  VDD - |Vgs,p| (0.59 V at ss_cold, 0.88 V at tt, 1.33 V at ff_hot by the same operating points),
  and the replica sets the tail node near 0.3 V at full code (0.37 V at code 8, tt, operating point
  of the band deck).

## 2. Fixed tank capacitance: an inversion capacitor does not hold over the corners

- Seen: transient ramp of a 5 um x 1 um device's gate, tt: an nfet with source, drain and body on
  VSS holds 95% of Cox only above 0.9 V of gate; the output common mode is 0.59 V at ss_cold.
- Fix: pfet_01v8 gates on the outputs with source, drain and well on VSS: accumulation, 87% of Cox
  or more from 0.5 V of gate, 65% at 0.24 V. Nothing forward-biases (p+ and well both at VSS).

## 3. Many-finger accumulation capacitors lose their capacitance at 2.4 GHz in the model

- Seen: AC of a pfet W 390 L 1 nf 39 at 0.877 V of gate, tt: 3.11 pF at 1 MHz, 1.37 pF at 2.4 GHz;
  the same area as 39 instances of W 10 (m = 39) keeps 3.11 pF; a single W 10 L 1 finger has Q 34.
  The first band run oscillated near 4.6 GHz (AC impedance peak) because of it.
- Cause: the kit model's gate and channel resistance grow with finger width and with nf in one
  instance; the loss is the model's, and a drawn array of short fingers is what it should describe.
- Fix: fingers of W 5 L 0.5 as copies (Q 149 at 0.6 V, 131 at 1.4 V), 153 a side.

## 4. The coil's trrandom noise stopped ngspice ("timestep too small")

- Seen: with the coil's noise as trrandom (a Gaussian value every 10 ps, then every 7.3 ps), ngspice
  stopped with "Timestep too small ... trouble with node v.xcoil.vn1#branch": in the band deck at
  the enable's PWL corner (2 ns), in the whole deck where the FSM's bridges switched the tail code
  (85.46 ns) and where the strobe made the comparator regenerate (465 ns). Moving the grid (1.1 or
  3.7 ps off, 7.3 ps steps) moved the failure but did not remove it; the same deck with the noise
  source at 0 ran.
- Cause: trrandom puts a breakpoint at each sample; a second breakpoint (a PWL corner, an event of
  the XSPICE bridges) close to one, with a fast regenerative edge, drove the step below its minimum.
- Fix: (a) the benches' stimuli are tanh ramps of B-sources (10 to 90% in 66 ps), which set no
  breakpoints; (b) the coil's noise is a sum of 40 cosines, one in each 50 MHz slot from 1.6 to
  3.6 GHz, each with the resistor's density (2.26 uV at 300 K) at a seeded random phase and place
  in its slot. It has no breakpoint, keeps the density where the tank selects it, and follows the
  run's seed. Start-up at tt, band 15, tail 15 (startup deck): 28.7 ns with trrandom, 28.6 ns with
  the tones.
- Still seen after (a) and (b), in the whole deck only, and without any noise source: the same stop
  at 265.41 ns, where the FSM's strobe output began its ramp exactly 10 ps + 400 ps after the
  clock's crossing. The d_cosim delay that stands for the flops' clock-to-output is 413.7 ps
  instead of a round 400 ps (spice/pewlc_cal_cosim.spice); the whole deck then ran at the three
  corners. It is a simulator's fragility, not the circuit's; a whole run that stops so again
  fails its rows, as any run that cannot finish does.

## 5. The XSPICE input bridges counted each clock edge twice (logic)

- Seen: hand co-simulation test (tests/cases/cosim/run.sh): with in_low = 0.3 vdd and
  in_high = 0.7 vdd the FSM ran each trial in five real cycles.
- Cause: adc_bridge gives UNKNOWN between its two thresholds, and Icarus takes 0 to x and x to 1 as
  two rising edges.
- Fix: one threshold, vdd/2, for every input bridge (spice/pewlc_cal_cosim.spice).

## 6. A dead oscillator passed the start-up measure

- Seen while planning the first planted fault: with no oscillation, the "final swing" of the
  start-up deck is the noise's own peak, and its first rise through 90% of it comes early, so a dead
  core would have printed a short settling time.
- Fix: a final swing under 0.1 V scores the whole window (158 ns), as never settled
  (benches/startup.sp), as the sizer scores a dead candidate.

## 7. The sizer's first run could not find its own model files

- Seen: `python3 -m sizer --out runs/sizer` stopped at once: "ngspice stopped while loading
  runs/sizer/work/w0/tt/deck.spice ... Could not find include file runs/sizer/work/common/...".
- Cause: each worker's ngspice runs in its own folder, and the paths it was given were relative to
  the project's root.
- Fix: the sizer makes --out absolute before it writes anything (sizer/cli.py); `make size` passes
  an absolute path as well.

## 8. At ss_cold the NMOS pair works in triode at full code

- Seen: headroom deck (benches/headroom.sp, operating point at tail code 15, schematic), with the
  sized core: at ss_cold |Vgs,p| = 1.13 V leaves the outputs at 0.49 V and the NMOS pair's Vds at
  0.18 V over a 0.31 V tail; at tt the outputs sit at 0.82 V (Vds,n 0.46 V), at ff_hot at 1.16 V.
- Consequence: at the slow, cold, low-supply corner the swing is limited by headroom, not current;
  the calibrated code saturates at 15 there, and the full-scale swing at band 15 is the thinnest
  figure of the design (the edge_swing_b15 row). The sizer's swing_fs target (0.90 V at band 15,
  full code, worst corner) drove the PMOS pair from W 96 to W 232 and the replica's tail resistor
  from 9 to 12.5 kohm; its best point gives 1.08 V there (runs/sizer/best_figures.csv).
- The first sizer run left the replica (MRN) at L 0.15 while the pair went to L 0.205; the second
  run ties the replica's length to the pair's and its width to 1/60 of the pair's (note 11).
- Left as drawn: the NMOS gates' coupling capacitors (12 um square, about 290 fF) were sized for
  the hand design's pair; the second sizer run doubled the pair's width, and its gate is 96 fF at
  the operating point (tt, headroom deck), so the coupling ratio is about 0.75 where the plan asks
  5 times the gate capacitance. The capacitors are not a sizer variable yet.

## 9. The band-edge benches ran at band 8

- Seen: the first full sign-off run printed band 15 at 2.40 to 2.44 GHz after calibration
  (whole_b15 bench), the frequency of band 8. An operating point of that deck showed the band
  bits' sources at 1.8, -1.8, -9 and -23.4 V.
- Cause: two things in ngspice 45's parameter handling. A parameter given twice (whole.sp's
  default band 8, then band 15) left an expression that used a parameter derived from it
  (band2 = band) at the first value; and one brace expression holding both codes' bits
  ({...band2...-...band...}) read wrong even with each parameter given once, while the same
  arithmetic as two parameters read right.
- Fix: every deck gives band, band2, tsw, ton, toff and ton2 once, before it includes
  benches/whole_circuit.spice; each bit's values before and after a change are parameters of
  their own (bi_k, bf_k), and the source reads {bi_k} + ({bf_k} - {bi_k}) times the edge.

## 10. Detector and comparator (pewlc_det, pewlc_cmp; trip bench, schematic)

Met while designing the two blocks; results and commands in docs/notes-det-cmp.md.

1. Detector not settled at the strobe. First cut: sink of two units in series (3.4 uA) on 1 pF. A class-C
   follower recharges its hold with a time constant C nUt / I, about 11 ns here, so 50 ns after start
   DET was still 9 mV low and the trip depended on when the strobe came. Fix: one unit (17 uA) on
   2.4 pF: about 5 ns; DET - REP settles to under 1 mV before 50 ns. Droop 5.4 to 7.3 mV/ns.
2. Kickback 14 mV on 1 pF (PMOS pair W 8 L 1, strong tail). Cause: the pair's channel charge is drawn
   from INP/INN when the tail turns on. A weak tail (W 1 L 0.5) cut it to 6 mV but failed item 3. Fix:
   hold 2.4 pF and the dummies MD1/MD2 on CKB: 1.3 mV or less at the three corners.
3. Comparator too slow at ss_cold: with the weak tail, at 1.62 V and -40 C, Q never switched in the
   trip bench (decision over 5 ns at a 0.4 V input level). Fix: tail W 4 L 0.15, cross-coupled devices
   L 0.15; the input range at ss_cold is still only 0 to 0.45 V, so VREFP was lowered from 1.20 to
   1.05 V to put DET/REP at 0.29 V there.
4. Input-pair well tied to TS (to lower |Vt|): the kick grew to 12 mV, since the whole gate-to-well
   capacitance then sees the tail node's swing. Reverted to the well on VDD.
5. Corner spread +36 mV at ff_hot with followers W 4 L 1: at 17 uA the class-C peak current puts them in
   strong inversion and dc was 195 mV. Fix: W 8 L 0.5 (same area, same mismatch): dc 127 mV, spread
   -28.8 / +22.2 mV.

## 11. The sizer's AC check reads the band edges about 1% low

- Seen: the first recorded sizer run met its band-15 target (2.29 GHz or less) with 2.275 GHz at
  ff_hot, and the first full sign-off run's band bench put the same point at 2.2985 GHz, 1.5 MHz
  inside the 2.30 GHz row; band 0 read 2.607 GHz in the AC check and 2.637 GHz in the band bench.
- Cause: the sizer takes the tank frequency from a small-signal AC check at the operating point;
  the band bench counts periods of the running oscillator, whose large-signal capacitance is
  lower (the accumulation capacitors and the pair's gates spend part of the cycle at lower
  capacitance).
- Fix: a second recorded sizer run with the band-15 target at 2.27 GHz and the replica tied to the
  pair (runs/sizer/README.md). Its best point leaves band 0's AC reading at 2.581 GHz (a residual
  it reports), which the band bench puts at 2.615 GHz; with it the sign-off run has band 0 at
  2.615 GHz and band 15 at 2.2956 GHz at ff_hot, the thinner corner for both. The top and the
  bottom of the coverage are both thin at ff_hot: the ratio f(0)/f(15) there is 1.139 against the
  1.130 that the rows need. A wider ratio needs less fixed capacitance for the same f(0), which
  the pair's own capacitance (its width doubled in the second run for start-up margin) limits.

## 12. Band 15 missed 2.30 GHz at the slow corner with the passives low

- Seen: the crossings, `signoff sim` of the band bench at ss_caplow, ff_caphigh and ff_hot_lowv
  with the second sizer run's point: band 15 at 2.3219 GHz at ss_caplow (limit 2.30), band 0 at
  2.6092 GHz at ff_caphigh (limit 2.60). The three sign-off corners had not shown it: ss_cold has
  the passives high.
- Cause: the tuning ratio f(0)/f(15) must hold at the corner where the bank's MIM is smallest
  (ss, passives low) as well as where the fixed capacitance is largest (ff, passives high), and
  the plan's margin for both ends is thin by nature.
- Fix, by hand from the sizer's point: the bank's MIM unit from 6.84 to 7.31 um square (14% more
  bank capacitance), the fixed accumulation capacitance from 153 to 151 fingers a side (1% less
  capacitance at band 0). Band bench at the six corners (`signoff sim signoff/pewlc_crossings.toml
  band`, and the same at tt, ss_cold, ff_hot): band 0 at 2.6217 GHz or more (ff_caphigh), band 15
  at 2.2874 GHz or less (ss_caplow), steps 19.3 to 40.5 MHz. The case is kept as rows:
  signoff/pewlc_crossings.toml holds the band rows and the start-up row at the three crossings, in
  CI.

## 13. The Cuckoo Search stalled in the sizer's own dimension

- Seen: 9-variable shifted sphere (f = |x - c|^2 on [-5, 5]^9, 30 nests, the sizer's settings),
  seed 1: best fitness 0.53 at generation 100 and 0.48 at 200; over ten seeds only 2 reached 1e-4
  in 300 generations (python3 -m sizer.benchmark against the earlier sizer/cuckoo.py, 2026-12-25).
- Cause: at generation 100 the nests' spread had collapsed to about 0.001 in four of the nine
  variables while the best nest was 0.1 to 0.66 from the optimum in them. Both moves of the search
  scale with the nests' differences (x - x_best in the Lévy flight, x_j - x_k in the walk), so a
  collapsed variable never moves again. The collapse came from each cuckoo replacing a random nest:
  near-copies of a few good nests took the population over.
- Fix (sizer/cuckoo.py): a cuckoo replaces the nest that laid it when better; the nests are ranked
  and the worst quarter abandoned and rebuilt by the biased walk from a surviving nest, as the
  thesis's flowchart and pseudocode have it (section 2.3, figures 2.3 and 2.5); the first nests
  fill a Latin hypercube. The benchmark: 9 of 10 seeds reach 1e-4 in 300 generations, 10 of 10
  reach 1e-6 in 500; the 9-D known answer is a test in CI.

## 14. The comparator's inner nodes went 0.64 V below ground at the strobe

- Seen: trip_cmp at tt (schematic): X1 and X2, the input pair's drains, dipped to -0.636 V for
  about 100 ps at each strobe; a smaller input pair (W 4) or tail switch (W 1) cut it to -0.47 V.
- Cause: the PMOS input pair is off during reset (its source floats near the input level plus a
  threshold); at the strobe its channel (about 70 fF of gate over W 16 L 0.5) forms and draws its
  charge from both ends, and the drains X1/X2 had just been released by the reset switches, which
  shared CKB with the tail. The reset switches' drain junctions clamped the dip near -0.6 V:
  forward bias, injecting into the substrate next to the detector's hold nodes.
- Fix (xschem/pewlc_cmp.sch): MR1/MR2 take CKBD, CKB delayed by two inverters (165 ps at its fall, 131 ps at its rise, tt, trip_cmp deck), so
  they still hold X1/X2 while the channel forms. cmp_x_min_v (printed by trip_cmp): -0.147 V at
  tt, -0.091 V at ss_cold. Decision 0.95 ns at tt, 1.75 ns at ss_cold at the DET/REP level; the
  trip point without mismatch at tt 1104.1 mV (1102.6 before), kick at the strobe -0.18 mV on DET,
  +0.05 mV on REP (`signoff sim signoff/pewlc.toml trip --corner tt --samples 0`).

## 15. The start-up bench judged the final value inside the window it scored

- Seen (review of the first landing): benches/startup.sp took the "final" swing from 140 to
  160 ns, so an oscillator still growing at 150 ns would have set its own final value and passed.
- Fix: the run lasts 260 ns and the final value comes from 220 to 260 ns; the row still asks for
  settling within 150 ns of EN. tt (schematic): 24.98 ns, final 1.232 V, unchanged from before.

## 16. The tail sweep read each code one slot early (design review R10)

- Seen (review of the first landing): benches/tailsweep.sp raised T0 first at 80 ns, so the window
  labelled "tail k" (5 + 60k to 20 + 60k ns) lay inside code k - 1 and code 15 was never read;
  at tt, band 8 it printed 0.748 V as "tail 8" where the band bench reads 0.846 V at tail 8.
- Fix: every edge 60 ns earlier (code k from 20 + 60 (k - 1) ns), and each window reads T3..T0
  back; a window whose code differs from its label stops the run with an ngspice error.
- Met on the way: the first read-back said codes 2, 3, 6, 7, ... were 0, 1, 4, 5, ...: the window
  bounds were vectors named t1 and t2, which in ngspice's plot are also the node voltages v(t1) and
  v(t2), so `let t1 = ...` overwrote the waveform that the read-back averaged. Renamed wlo/whi.
- After the fix, tt (schematic, `signoff sim signoff/pewlc.toml tailsweep --corner tt`): every code
  read back right; tail 8 0.855 V (band bench at tail 8: 0.846 V, 1.1% apart); tail 10 1.038 V,
  the whole bench's calibrated swing at code 10; full scale 1.348 V.

## 17. Drawing the core, the tail DAC and the band bank (layout/*.tcl)

Met while drawing, each found by the block's own configuration (`signoff run signoff/CELL.toml
--only drc,lvs` and `signoff extract`), and mended in the script unless it says otherwise.

- pewlc_xcp: the generator's w is a finger's width, not the total, so the replica's MRS first drew
  16 um wide into the NMOS ring (w 4 in two fingers); the two PMOS rows' guard rings overlapped and
  put their side contacts too close (side contacts at 90% length); the outer dummy and the centre
  source columns left m1 0.12 um apart (one m1 piece joins each pair); an end dummy's tie and the
  source strap closed an m1 hole under 0.14 um2 (KLayout m1.7; the tie runs into the strap); the
  gate pads at L 0.17 and 0.19 were under m1's least area (pads enlarged); a top-level via4 partly
  over the MIM cell's own m4 (the plate's m4 brought out above the cell); GN's m3 riser and the
  VSS spine within 1.34 um of a MIM (capm.11: riser under the trunk's edge, spine jogs out); the
  fixed capacitor's stacks overlapped the buses' via4 (stacks skip the bus heights); full-height
  VSS straps over the fixed capacitor's gates added 9 fF a side (1 um high now).
- pewlc_dac: CNB's bottom plate on a net of its own (its via pad 0.03 um short of the m1 strap:
  LVS); guard-ring corners with full metal on four sides (mcon spacing, m1 width: 90% sides); the
  array's centre more than 15 um from a p-tap (LU.2, 98 places: tap strips beside MREF in the
  middle row); a tap strip's m1 0.03 um from a rail pad (joined). A rerun loaded the stale .mag
  of the run before, whose subcells were not saved, and the GDS write failed (`cellname create`
  before `load`).
- pewlc_bank: p+ implants of two guard rings 0.8 um apart (psdm.1: 1.2 um); abutted rings of
  unequal height put their tap contacts out of step (licon.2, 102 places: only equal rings abut);
  the generator's unused gate pads under m1's least area (joined by an m1 bar, or grown); via
  centres on a 2.5 nm half-grid from the 4.875 um finger (via.5a: every centre on the 5 nm grid);
  a first cut extracted C(0) at 197 fF against 96 fF on the schematic, 88 fF of it between the
  switch's interleaved strips (each strip's m1 only on its own half: 41 fF, C(0) 166 fF at tt);
  at a 6.84 um unit, bit 0's route band shorted K0 to K1 (LVS caught it, DRC did not: the band
  scales with the unit).
- Pair and bank share one more figure, from the generator itself: Magic extracts a bare kit MIM
  unit with 5.3 fF between its plates beside the device (4.7% of a 112 fF unit), and the fixed
  capacitor's fingers with about 85 fF from gate to source and drain over 151 fingers a side.

## 18. Extraction took the coverage away: re-centred on the extracted blocks

- Seen: with the first landing's sizes (151 fixed-capacitor fingers a side, bank unit 7.31 um) the
  band bench on the extracted blocks (`signoff sim signoff/pewlc.toml band --corner
  tt,ss_cold,ff_hot` and the same of signoff/pewlc_crossings.toml at ss_caplow, ff_caphigh) put
  band 0 at 2.478 to 2.512 GHz, against 2.60 GHz or more: every corner missed band_top.
- Cause: the drawn blocks add tank capacitance that the schematic did not hold. pewlc_xcp alone:
  1828 fF differential at tt extracted against 1681 fF on the schematic (+147 fF: the fixed
  capacitor's fingers against their source and drain strips, the trunks and buses of OUTP and
  OUTN); pewlc_bank: C(0) 166 fF against 96 fF (+70 fF: the switch's two sides, the plates'
  edges), and its step 48.4 fF against 49.2 fF (bank_c bench, tt). About +217 fF, 12% of the
  tank at band 0, so band 0 fell by about 6%; the ratio f(0)/f(15) fell with it.
- Fix: the fixed capacitance gives back what the layout adds, 128 fingers a side instead of 151
  (9.1 fF of differential capacitance a finger at tt), and the bank's unit grows from 7.31 to
  7.43 um (3.3% more step) to keep band 15 below 2.30 GHz at ss with low passives. A first try at
  127 fingers left 1.21% at the top (2.6314 GHz, ff_caphigh) against 0.59% at the bottom
  (2.2864 GHz, ss_caplow); 128 balances them at 0.94% and 0.79%.
- Band bench, GHz and MHz (band 0 / band 15 / steps), 2026-12-25; "schematic" is the same sizes
  with `--schematic`:

| corner | extracted, 151 and 7.31 um | extracted, 128 and 7.43 um (drawn now) | schematic, 128 and 7.43 um |
|---|---|---|---|
| tt | 2.4991 / 2.1411 / 17.6 to 32.0 | 2.6456 / 2.2222 / 20.4 to 37.6 | 2.8097 / 2.3156 / 25.4 to 41.9 |
| ss_cold | 2.4917 / 2.0940 / 18.8 to 36.1 | 2.6347 / 2.1646 / 21.6 to 43.1 | 2.8032 / 2.2512 / 26.6 to 49.5 |
| ff_hot | 2.4858 / 2.1718 / 15.7 to 27.4 | 2.6343 / 2.2608 / 18.3 to 32.6 | 2.7989 / 2.3599 / 23.1 to 36.0 |
| ss_caplow | 2.5116 / 2.1966 / 15.5 to 30.3 | 2.6578 / 2.2819 / 18.1 to 35.9 | not run |
| ff_caphigh | 2.4781 / 2.0804 / 19.2 to 34.4 | 2.6245 / 2.1557 / 22.2 to 40.8 | not run |

  The schematic of the drawn sizes now misses band 15 at tt and ff_hot and the largest step at
  ss_cold: the sizes are set for the extracted blocks, which are what the rows judge. The
  thinnest figures on the extracted blocks: band 0 2.6245 GHz (ff_caphigh, 0.94% over), band 15
  2.2819 GHz (ss_caplow, 0.79% under), the largest step 43.1 MHz (ss_cold, 4.2% under 45).

## 19. The whole-circuit benches were ten times slower on the extracted blocks

- Seen: the band bench at tt took 77 s on the schematic and 736 s on the extracted blocks (each run
  on one core, with seven other runs on the machine): Magic writes each finger as a device of its
  own, about 1,100 MOSFETs and MIM units where the schematic has about 100 (the fixed capacitor
  alone was 302 fingers).
- Fix: `make extracted` writes each block's extraction (`signoff extract`) again with identical
  parallel devices (same model, w, l, gate, bulk, and the same two nets in either order) as one
  instance with m = N, keeping each net's total junction area and perimeter
  (spice/merge_parallel.py, tests/test_merge_parallel.py); every wiring capacitor and resistor
  passes as it is. signoff/pewlc.toml and pewlc_crossings.toml simulate these (their `extracted`
  keys); the blocks' own configurations keep the per-finger netlist. Merged, the band bench at
  tt takes 77 to 85 s. With no mismatch the two netlists are the same circuit (m multiplies
  currents and charges exactly); run once each at tt on the same layout (151 fingers, 7.31 um
  unit), the per-finger netlist in 736 s, the merged one in 77 s: band 0
  2.4990 / 2.4991 GHz, band 15 2.1411 / 2.1411 GHz, steps 17.562 to 32.031 / 17.563 to 32.006 MHz
  (per finger / merged). Under mismatch the merged fingers share one draw, so the DAC's
  mismatch row (signoff/pewlc_dac.toml) runs per finger; the trip row's mismatch is in the
  detector and comparator, which are schematics, and sees the DAC only through NBIAS, common to
  DET and REP.

## 20. The bank's LSB unit misses its Q budget at ss_cold (seen, not mended)

- Seen: the bank_c bench (`signoff run signoff/pewlc_bank.toml`, extracted, 2026-12-25) gives the
  LSB unit, switched on against off, a Q of 37.4 at 2.45 GHz at ss_cold, against the
  architecture's 40 or more (49.8 at tt, 54.9 at ff_hot). No row holds it.
- Cause: the switch's on-resistance is highest at ss_cold and 1.62 V, and the extracted
  capacitance of its two sides adds loss current; the unit grew to 7.43 um (note 18) with the same
  switch.
- Later (note 26): with the pull-ups scaled, q_lsb no longer shows the unit's own Q; the bank_c
  bench prints q_code15 (every unit on) instead: 41.6, 36.8 and 40.1 at tt, ss_cold and ff_hot
  (`signoff sim signoff/pewlc_bank.toml bank_c --corner tt,ss_cold,ff_hot`, extracted). The miss at
  ss_cold stands.
- Not mended: the budget exists so that switch loss stays under a quarter of the coil's; at band 15
  the calibrated swing at ss_cold is still 1.017 V (edge_swing_b15) and start-up 39.9 ns. A wider
  switch would add off-state capacitance and take band-0 margin, which is the thinner figure.

## 21. The model's swing at the band edges (design review R13)

- Seen: with the model's swing written as the tail table (band code 8) times the band sweep's own
  swing ratio, swing_band(b) / swing_band(8), the model bench at tt (`signoff sim
  signoff/pewlc.toml model --corner tt`, extracted pewlc_xcp, pewlc_dac, pewlc_bank) put band 15
  at tail code 13 at 1.062 V where the core, run apart at that code, swings 1.132 V (6.2 % off),
  and the logic calibrated the model to code 13 at band 15 where the whole circuit on transistors
  chooses 12 (whole_b15 at tt).
- Cause: the ratio is taken at tail code 8, where the swing is still nearly linear in the current;
  at the codes that calibration selects (1.0 to 1.1 V) the pair is running out of headroom and the
  swing compresses. A band with less tank resistance sits lower on that curve and compresses less,
  so a fixed ratio makes its swing too small at the top codes (and band 0's too large).
- Fix: the swing at band b and tail code t is the reference band's table read at a scaled code,
  a(r_b * t), with r_b found by reading the table backwards at the band sweep's swing
  (model/pewlc_vco.va, benches/model.py). In the current-limited region the swing is about
  (4/pi) I Rp, so a band with r_b times the reference band's Rp swings as the reference band does
  at r_b times the current; the compression at large swing belongs to the swing, not to the band,
  and the table carries it. Run again at the three corners (`signoff sim signoff/pewlc.toml model
  --corner tt,ss_cold,ff_hot`, 2026-12-25): the model's swing at the calibrated codes lies within
  0.8 % (tt), 2.3 % (ss_cold) and 1.2 % (ff_hot) of the core's; at tt the model calibrates to
  codes 8, 10 and 12 at bands 0, 8 and 15, as the whole circuit does. model_freq: 0.23 %, 0.44 %,
  0.06 %.
- Left: below code 3 the scaled reading is an extrapolation (the core does not start there, and
  band 0 at code 2 reads 0.13 V); the model is meant for the codes that calibration reaches.

## 22. Writing the model for OpenVAF and ngspice

- Seen while writing model/pewlc_vco.va (tests/test_model.py):
  - a phase integrator has no DC solution; ngspice 45 sets analysis("static") for .op but not for
    a transient's own operating point, which then reports a singular matrix at the phase node and
    falls back to stepping or "Transient op";
  - OpenVAF returned wrong values when an analog function was called in the arguments of a call
    to the same function (a nested linear blend returned the value of code 14 or 15 for every
    code);
  - `table` is a keyword to OpenVAF and can't name a function;
  - an unknown parameter on the .model card is only a warning to ngspice, and the run exits 0.
- Fix: the phase node is tied to 0 through 1 S while $abstime is 0 (every operating point) and
  integrates at every time step; the blend is written out as plain arithmetic; the table function
  is swing_at; the model bench and the model's tests treat "unrecognized parameter" as an error.

## 23. The fixed capacitance lost its charge path at 2.45 GHz (design review R20)

- Seen: with resistance extraction (`make rc`, runs/rc/README.md, layout of commit 2968a19), the
  xcp_gm bench on the drawn pewlc_xcp gave a negative-conductance ratio of 2.12, 1.51 and 1.71 at
  tt, ss_cold and ff_hot, against 3.99, 3.68 and 3.57 with capacitance only, and its differential
  capacitance at tt fell from 1613 to 865 fF. In the rc netlist the fixed capacitor's gates were
  9.2 ohm a side from the pins and its well bodies 68.7 ohm a side (equal-share figures). With the
  bodies tied to VSS the capacitance came back (1595 fF) but the ratio fell to 1.82; with bodies and
  gates tied it was 3.63.
- Cause: the layout, not the tool. The capacitors were pfets with p+ source and drain in a VSS
  n-well, held in accumulation, so their electrons came only through the well, and the generated
  tap ring had metal on its outer side only: each row of 16 fingers was fed from one end. From the
  drawn geometry that path was 181 ohm a side at the kit's 1700 ohm a square (102 ohm at Magic's
  950), a Q of 0.16 to 0.28. The gate spine reached the trunk through two stacks of one cut each
  (8.6 ohm a side, Q 3.3). One row on benches/cf_group.sp at tt kept 80 of its 294 fF at 2.45 GHz
  (Q 2.1). Magic's n-well sheet is the optimistic one, so the tool understated the loss, if
  anything.
- Fix: notes 24 and 25.

## 24. The kit's varactor keeps its Q but not the coverage (first attempt at the fixed capacitance)

- Tried: the kit's accumulation varactor, sky130_fd_pr__cap_var_hvt, which has n+ contacts beside
  every gate and a model that carries its gate, contact and well resistance. A one-finger scan
  (runs/fixedcap/, schematic) put its Q at 35 to 44 at 2.45 GHz (W 2 L 0.18, tt), with hvt at
  L 0.18 the best and lvt worse (Q 11 to 19 between 0.2 and 0.5 V of gate). Drawn as two arrays of
  600 fingers under the pair (W 2 L 0.18; DRC and LVS clean), the band bench on the extracted
  blocks put band 0 at 2.5411 GHz at tt, 2.6469 GHz at ss_cold and 2.4322 GHz at ff_hot
  (`signoff sim signoff/pewlc.toml band --corner tt,ss_cold,ff_hot`).
- Cause: the kit's varactor model moves its capacitance by -14 % at ss and +15 % at ff at a fixed
  gate bias (tox by 6 %, the gate length by 0.02 um on 0.18, the width by 0.04 um), against -4 to
  +3 % for the pfet's gate in the kit's models (runs/fixedcap, large signal at 0.82 V), and the low
  common mode at ss_cold takes another 13 %. The fixed capacitance is 60 % of the tank at band 0, so band 0 moves by 8 % between the
  corners, where the coverage has margins under 1 %. No re-centring holds both band edges, and the
  largest step grows past 45 MHz with a bank that could.
- Also met: the kit's xschem symbol writes VM and m together, so ngspice simulates VM squared
  fingers; and the model's log(cosh()) overflows in the first Newton step of an operating point
  ("-12207 out of range for cosh"), which voids a signoff run, unless the operating point starts
  with gmin stepping (.options noopiter).
- Result: not kept. The fixed capacitance stays on the pfet's gate oxide, drawn so that the well's
  charge enters beside every gate (note 25). On the varactor, the supply pushing at tt was
  3.5 MHz/V (schematic pair), because its capacitance no longer follows the common mode.

## 25. The fixed capacitance redrawn: one-finger pfets between well taps (attempts 2 to 4)

The fixed capacitance stays on the pfet's gate oxide (note 24), and the layout brings the well's
charge in beside every gate. Each side is an array of one-finger pfet_01v8 under the pair block,
in columns of generated devices, each column in its own n-tap ring and neighbouring columns sharing
a ring side with m1 and vias, so every gate has taps on both sides, 0.57 um of well from its
channel. The gates are contacted at both ends, the pads of two rows joined on m1 in each column and
on an m2 plate across the half, and the m5 trunk drops onto every plate. Source and drain go onto a
VSS strap (m2) over every row that runs across CF1 and CF2, so that the differential current of
the fixed capacitance turns back inside its row instead of crossing the VSS rail. Every attempt is
DRC and LVS clean (`signoff run signoff/pewlc_xcp.toml`) and re-centred by the finger width on the
band bench (`signoff sim signoff/pewlc.toml band` and signoff/pewlc_crossings.toml, extracted "c").
The losses come from `make rc` (runs/rc/README.md): xcp_gm on the rc extraction, the geometry at
the kit's sheet and contact values (runs/rc/geometry.py: n-well 1700 ohm a square at tt, 2022 at
res high, against Magic's 950), and the startup bench's full-scale swing at band 15 with the
geometry's series resistance put on the merged "c" pair (a stand-in: the bench on the rc-extracted
pair itself stops at signoff's 30-minute limit, 42,290 resistors on 3,489 nodes).

| attempt | fingers a side | rc xcp_gm tt / ss_cold / ff_hot | side Q, geometry, kit tt / ss_cold high / ff_hot low | full-scale swing at ss_cold, stand-in kit high / Magic, against "c" |
|---|---|---|---|---|
| 2: W 1.85 L 0.5, port at the pair's top, single-cut drops | 288 | 3.17 / 2.55 / 2.75 | 9.8 / 7.4 / 13.6 | 0.683 / 0.788 V against 1.030 V (-34 / -24 %) |
| 3: W 2.05 L 0.25, ports at the array, multi-cut drops | 484 | 3.55 / 2.91 / 3.15 (W 1.85) | not recorded | not run: coverage and settling failed first |
| 4: W 1.85 L 0.35, as 3 (kept) | 396 | 3.49 / 2.84 / 3.08 | 20.7 / 15.8 / 28.3 | 0.864 / 0.929 V against 1.034 V (-16.4 / -10.1 %) |

- Attempt 2: the trunk from the port at the pair's top (64 um of 2.4 um m5, about 1 ohm a side)
  was a third of the series resistance, and each drop had one via2 and one via3. Moving the ports
  to the top of the array, doubling the trunk over it and drops of four cuts took the rc ratio from
  3.17 / 2.55 / 2.75 to 3.36 / 2.72 / 2.95.
- Attempt 3: the well path's RC grows as L (0.57 + L / 6) um, so L 0.25 doubles the well's Q (one
  row on benches/cf_group.sp at tt: Q 29.3 with its feed, against 9.8). But in the kit's model a
  short gate's capacitance follows its bias far more: at 0.4 V of gate a finger of L 0.25 holds
  62 % of its 0.9 V value, against 85 % at L 0.5. The band edges then moved with the supply (band 0
  at 2.7039 GHz at ff_hot_lowv against 2.6502 at tt), band 15 came within 0.26 % of 2.30 GHz at
  ss_caplow, and the band bench's drift at ss_cold rose to 0.243 MHz at band 8 (row band_settled,
  0.2 MHz), because any drift of the output common mode now moves the frequency.
- Attempt 4 (drawn now): L 0.35 (73 % at 0.4 V) keeps every band row and band_settled met (README),
  with the finger's Q at 27.0 at tt (21.1 at ss_cold, 36.5 at ff_hot; gate 104, well 36.5 at tt). The
  rc ratio meets the start-up budget at every corner, also with the kit's high values put back at
  ss_cold (2.77). The full-scale swing at ss_cold falls 16.4 % with the kit's high values and 10.1 %
  with Magic's: short of the aim of 10 %, but above the 0.8 V that calibration needs.
- A ring butted against the source and drain would halve the well path (0.29 um of well under the
  p+), but the generator then puts the ring's contacts 0.12 um from the source's (licon, li and mcon
  spacing, and psdm over nsdm at the junction in the kit's KLayout deck), so it was not kept.
- Supply pushing (stretch, band 8, tail 8) moves with the gate length; the figure of the drawn
  pair is in the README.

## 26. The band bench counted bands before the bank had settled (design review R18)

- Seen: the band bench held each band 20 ns and counted it 10 ns into its slot. A run with 120 ns
  slots, counted every 20 periods (ss_cold, extracted blocks, a copy of benches/band.sp), showed
  bits that turn off still moving the frequency long after the edge: the step from band 7 to 8
  (bits 0 to 2 off) read 6.0 MHz low 14 ns after the edge and 3.0 MHz low after 40 ns, and a return
  from band 15 to 7 (bit 3 off) read 8.7 MHz low after 5 ns.
- Cause: the pull-ups MUA and MUB. After a bit turns off they raise its inner nodes from VSS to
  VDD, and the switch's junction capacitance falls as the nodes rise. They were W 0.42 L 1 for
  every bit, so bit k's 2^k units slewed 2^k times slower than bit 0.
- Fix: the pull-ups scale with the bit, W 0.42 L 0.5 a unit (0.42, 0.84, 1.68, 3.36), in the
  schematic and the layout alike. Scaling W alone at L 1 still left a drift of 0.88 MHz 31 to 40 ns
  after the 7-to-8 edge, and no pull-up short of a lossy one settles a 20 ns slot, so the slots are
  longer too: the band bench holds band 0 until 170 ns (the core itself drifts about 5 MHz over its
  first 100 ns at ss_cold), then each band 44 ns, and counts it in two successive windows of
  20 periods that end before the next edge. The later window gives the band; the bench prints each
  band's drift and drift_max_mhz, which the row band_settled holds to 0.2 MHz at every corner and
  crossing. Periods are taken as trig/targ differences: ngspice keeps a measured time to seven
  digits, which after 1 us quantises a 20-period count by about 0.27 MHz.
- Figures, on the earlier pair (`signoff sim signoff/pewlc.toml band` and the same of
  signoff/pewlc_crossings.toml, extracted): the largest drift fell from 0.61 to 0.86 MHz to 0.009 to
  0.115 MHz at the six corners (worst at ss_caplow); the largest step at ss_cold reads 39.98 MHz
  settled, against 43.1 MHz in 20 ns slots. The figures on today's pair are in the README.
- Cost: the stronger pull-ups load the inner nodes of the bits that are off. The bank's loss at
  code 0 rises from 37 to 223 uS at tt (31 to 181 uS at ss_cold, 43 to 249 uS at ff_hot; a copy of
  benches/bank_c.sp printing Re Y, merged netlist), about 7 % of the coil's 3.25 mS, so band 0
  swings 4 to 6 % less at tail code 8 (1.082 to 1.035 V at tt). Band 15, where every bit is on and
  the swing is thinnest, is unchanged, and the on-state Q at code 15 is unchanged (41.6, 36.8, 40.1
  at tt, ss_cold, ff_hot). C(0) grows by 4 fF in the bank_c bench. The bank_c bench's q_lsb (the
  LSB on against off) now reads 94.2, 48.2 and 197.5: it rises only because the off state got
  lossier, so it overstates the LSB's own Q and note 20's figure can no longer be read from it.

## 27. The bank's and the coupling path's resistance (seen with rc extraction)

- The band bank on its rc extraction (`make rc`, bank_c, extracted rc against "c"): the bank's Q
  with every unit on (q_code15) is 17.8, 15.7 and 18.9 at tt, ss_cold and ff_hot, against 41.6,
  36.8 and 40.1 with capacitance only; C(0) and the LSB step move by under 0.5 %. The MIM plates'
  straps are not the loss (every top plate within 0.1 ohm of OUTP or OUTN). It sits at the
  switches' diffusion terminals, where Magic puts a lumped 53 ohm on each finger of a shared drain
  column (106 ohm at an end column); the column's 14 n+ contacts give about 13 ohm from the
  geometry. The rc figure is the tool's lumping as much as the layout, so the bank's Q stands on
  the "c" figure with the miss at ss_cold of note 20, and the rc figure is recorded beside it.
  (Corrected by note 31: the drawn geometry gives more resistance than Magic's mesh, so the rc
  loss is the layout's, not the tool's.)
- The NMOS pair's coupling path: from OUTP to CC2's top plate 0.72 ohm, and from CC2's bottom plate
  to each NMOS gate about 1000 ohm in Magic's netlist (the gates' own poly, lumped; 730 ohm from the
  geometry for a finger contacted at one end). It is in series with the pair's gate capacitance,
  not the tank's, and costs part of the 0.35 (tt) to 0.69 (ss_cold) of start-up ratio that the rc
  netlist loses with every fixed-capacitance terminal tied to its pin.

## 28. The swing at full code fell under its budget with every drawn resistance (attempts)

- Seen: the startup bench (band 15, tail code 15) on the merged "c" netlists with the drawn series
  resistances put in by spice/standin.py: the fixed capacitance's gate and well paths
  (runs/rc/geometry.py at the kit's high values, 0.82 and 1.15 ohm a side), a bank unit's switch
  path (first the reviewer's 35.4 ohm fitted to Magic's rc figure, then runs/rc/bank_geometry.py's
  55.4 ohm at the kit's high values, note 31) and each tank port behind the trunk's budget of
  0.1 ohm. At ss_cold the swing was 0.741 V (35.4 ohm a unit; 0.864 V with the fixed capacitance
  alone, the figure of note 25), against the budget of 0.9 V (2026-12-26, probe reruns of the
  run's own deck with OUTP and TAIL saved).
- Cause: at ss_cold the outputs hit TAIL at the bottom of the swing and stay 0.6 V under VDD at the
  top (OUTP 0.275 to 1.021 V, mean 0.639 V; TAIL 0.247 V at its lowest). The PMOS pair sets the
  output common mode at VDD less its large-signal |Vgs|, and the replica's RT held TAIL near 0.30 V,
  so the swing was held by the tail's headroom, and more current only pushed the common mode down
  further (the review's IBIAS of 58 uA, R22).
- Attempts, each a one-line change of the pair's netlist in the same stand-in at ss_cold (35.4 ohm
  a unit, RT L 11.425 unless said):

| attempt | full-scale swing at ss_cold | what it shows |
|---|---|---|
| none | 0.741 V | OUTP mean 0.639 V, TAIL mean 0.303 V |
| PMOS pair 1.5 times as wide | 0.866 V | the common mode rises (0.737 V) with a stronger PMOS, but the pair's capacitance grows by half |
| PMOS pair L 0.15 | 0.830 V | the same, less |
| NMOS pair 1.5 times as wide | 0.611 V | a lower density lifts TAIL (0.332 V): worse |
| RT L 8 / 6 / 4.5 | 0.874 / 0.905 / 0.920 V | TAIL 0.259 / 0.232 / 0.209 V; at L 4.5 the DAC loses 3.4 % of its current to compliance |
| RT L 6 and the PMOS pair 1.25 times as wide | 0.929 V | |

- Fix 1, kept: RT L 6 (about 7 kohm), in the schematic and the layout. TAIL sits at 0.23 V at
  ss_cold. On the "c" netlists the full-scale swing at ss_cold rose from 1.034 to 1.154 V, band 15
  rose 10 to 15 MHz at the slow corners (ss_caplow 2.2891 GHz against 2.2792), and every row held
  (`signoff sim signoff/pewlc.toml band startup whole whole_b0 whole_b15`, the crossings' band
  bench, extracted, 2026-12-26).
- With the bank's geometry figure (55.4 ohm a unit) the stand-in fell back to 0.864 V, and with
  the pair's gate poly added (note 32) to 0.826 V. The bottom of the swing no longer touches TAIL
  at that level, so current now helps: IBIAS at 55 uA gave 0.885 V.
- Fix 2, kept: the tail DAC's reference is three fingers of W 3.65 against the sinks' 4.015, so
  full scale is 10 % higher in the schematic's ratio (4.28 to 4.30 mA on dac_dc, extracted, against
  3.79 to 3.85 mA; the row allows 4.4). The stand-in at ss_cold reads 0.903 V with the unmended
  bank (`signoff sim signoff/pewlc_loss.toml startup`, 2026-12-26).
- Fix 3, kept: the bank's switch paths redrawn (note 31), 43.9 ohm a unit at the kit's high
  values. The row fullscale_drawn_r (signoff/pewlc_loss.toml: every drawn series resistance at the
  kit's high values at every corner) then reads 1.082 / 0.926 / 1.072 V at tt / ss_cold / ff_hot
  (`signoff sim signoff/pewlc_loss.toml startup`, 2026-12-26), against its 0.9 V.
- The wider PMOS pair was not kept: it gains about 0.02 V over RT alone and needs the pair and the
  fixed capacitance redrawn.
- Cost: a tail-code step grows with the full scale. The largest, at ff_hot, band 0, code 7 to 8 on
  the model, is 124 mV against the architecture's 120 mV (docs/datasheet/budget.md from
  `make budget` and `make model-cal`, 2026-12-26); the calibrated swing's budget still spans
  0.903 to 1.167 V, and the whole circuit calibrates to 0.996 to 1.133 V in the sign-off run.

## 29. Drawing the detector (layout/pewlc_det.tcl)

- The followers MF1, MF2 and the replica followers MR1, MR2 share one row of ten fingers with a
  dummy at each end (dummy, MR1, MF1, MF2, MR2, dummy), so DET and REP share one centroid; the
  sinks MSD1 and MSR1 share a second row between dummies. To share the row with every dummy on
  VDD, the four followers are drawn as two fingers each (nf 2 in the schematic, W 8 L 0.5 as
  before). The ten 20 x 20 um MIM units (CHD and CHR three each, CC1 to CC4) sit in a grid
  mirrored about the OUTP/OUTN axis, and the bias resistors RB3 RB1 | RB2 RB4 likewise.
- LVS first failed with the dummies' gates floating: with the gate contacts on top only, the kit's
  generator puts the channel 0.155 um below the device's origin, so the tie bars missed their pads
  (fixed with the offset measured from a generated cell). Then the REP followers' sources split off:
  the trunk's via was mirrored at DET's height instead of REP's (one via at REP's height fixed it).
  DRC met3.6: the m3 between a VDD via2 and via3 was under the minimum area (a 0.6 x 0.6 um pad).
- Figures (`signoff run signoff/pewlc_det.toml`, extracted, 2026-12-26; schematic beside it from
  `signoff sim ... --schematic`): droop 6.00 / 5.34 / 6.74 mV/ns at tt / ss_cold / ff_hot (schematic
  6.27 / 5.55 / 7.09; row 3 or more); coupling ratio a 0.964 / 0.968 / 0.959 (schematic 0.984 /
  0.986 / 0.982; row 0.95 or more). a falls by about 0.02 because each coupling capacitor's bottom
  plate sits on its follower's gate and loads it with about 11 fF to VSS; turning the capacitors
  round (top plate on the gate) would bring a to about 0.98, and was not done.
- The drawn detector moves the trip point about 23 mV of swing up against the schematic (the trip
  bench on a copy of signoff/pewlc.toml with the detector's layout, no mismatch: 1131.8 / 1100.0 /
  1154.1 mV against 1108.7 / 1078.4 / 1129.4), mostly through a; the trip row stays on the
  schematic (mismatch needs separate instances), so VREFP and VREFN are not set again here. The
  drawn detector loads the tank with 22.5 fF differential against 10.6 fF on the schematic (AC at
  2.45 GHz, tt), which the top cell's re-centring must take.

## 30. Drawing the comparator (layout/pewlc_cmp.tcl)

- The input pair M1/M2 is a 2 x 2 common centroid of four 4 um fingers a device (M1 M2 M2 M1 over
  M2 M1 M1 M2), the kickback dummies MD1 and MD2 mirrored beside it, the latch (M3 to M6), the reset
  switches, IA/IB, the NAND latch and IQ with its dummy ID mirrored about the cell's axis, and the
  strobe buffer in two rows to one side. LVS merges the parallel fingers, so the schematic is
  unchanged.
- LVS first missed one dummy gate on each input (a sign error put MD1's gate bar on the wrong side).
  DRC found m1 notches beside the NAND's series node and m3 spacing at oversized via3 pads.
- The first extracted latch always chose OB: the CKB track ran beside OA's track only, and at the
  strobe its falling edge pulled OA about 50 mV further than OB (a systematic offset of about
  +1.5 mV). OA and OB now run side by side between Q1 and Q2 with the clock tracks symmetric over
  the latch; MR4's drain line crossed OA where MR3's did not cross OB (both now run to the top
  track), and a VSS shield took the 1.1 fF more that CKB coupled into Q1 than into Q2. The
  remaining offset, by a bisection on the extracted netlist outside signoff: -0.03 / -0.01 /
  +0.07 mV at tt / ss_cold / ff_hot.
- The decision time at 1 mV (benches/cmp_decide.sp, both polarities, inputs at 0.29, 0.335 and
  0.38 V; `signoff run signoff/pewlc_cmp.toml`, extracted, 2026-12-26): 1.66 / 4.06 / 1.14 ns at
  tt / ss_cold / ff_hot against 0.95 / 2.10 / 0.69 ns on the schematic (row 5 ns or less). At
  ss_cold the wiring doubles it: OA/OB's wiring costs about 0.9 ns (0.32 ns of it their mutual
  1.46 fF), Q1/Q2 0.4 ns, the delayed reset clock CKBD 0.4 ns. An empty track between OA and OB and
  the clocks under the VSS rail were tried and did not help.

## 31. The bank's switch paths are the layout's loss, not the tool's (design review R22)

- Seen: runs/rc/bank_geometry.py reads the bank's switch rows, strips, contacts, bars, vias and
  plates from the GDS and gives a unit's series resistance from OUTP to OUTN, the channel left out:
  39.85 ohm at the kit's typical values, 55.39 at ss_cold's high values, 28.81 at ff_hot's low
  values, 40.49 at Magic's (geometry, 2026-12-26). Magic's rc mesh of the same bank gives
  35.35 ohm a unit (runs/rc/paths.py and bank_geometry.py --mesh), 7 to 14 % under the geometry
  at the same values, so note 27's reading was wrong: the rc loss is the layout's, and the rc
  netlist, extracted at nominal values, understates it at ss_cold.
- Cause: 56 to 76 % of it in the switches' diffusion strips, whose m1 covers the strip's own half
  only, so half the strip's current runs up to 2.7 um along li; 16 to 28 % in the m2 bars to the
  plates; 8 to 13 % in the via2 (bits 2 and 3 put four units on one bar behind five via2).
- Fix (layout/pewlc_bank.tcl): each bar of bits 1 to 3 ends in a block over its plate's contact
  strip with 54 via2 (5 before), bit 0 with 9 (3 before), and each strip carries its own mcon and
  m1 from the centre out (7 mcon, via1 from 0.2 um). A unit is now 32.99 / 43.89 / 25.04 ohm
  (typical / high / low, geometry), for 0.8 % more C(0) (bank_c, extracted: 172.7 fF at tt
  against 171.3) and dc_lsb_ff within 0.2 %.
- Tried and dropped: m1 over the whole length of every strip (39.6 ohm, but A and K side by side
  on every strip add 31 fF to C(0), 18 %); li widened to 0.25 um (3.9 fF more, no gain seen);
  quarter-length m1 segments under an m2 comb (5.1 fF more C(0) for a further 11 ohm, and
  bank_geometry.py, which takes one m1 piece a strip, cannot read it). Below about 44 ohm every
  ohm costs about a femtofarad of C(0), which the band edges cannot spare today.
- bank_c's q_code15 on "c" does not move (it holds no wire resistance): 41.6 / 36.8 / 40.1. The
  stand-in's and rc figures of the bank are in runs/rc/README.md.

## 32. The pair's own gate resistance (seen with rc extraction, not mended)

- Seen: the tank's AC bench (benches/tank_ac.sp, tail code 15) on the rc extraction of pair and
  bank against "c" (`make rc`, runs/rc/README.md, 2026-12-26): the tank's frequency 46 to 55 MHz
  lower at band 15 and 72 to 97 MHz lower at band 0 (103 to 137 fF more core capacitance), and
  the core's negative conductance 0.5 to 1.1 mS smaller than a stand-in with the fixed
  capacitance's and the bank's drawn resistances alone.
- Cause: the pair's gates. At L 0.17 and 0.19 the kit's generator contacts each finger at one end
  only, alternating, so each gate is a third of its poly (34 squares of PMOS, 32 of NMOS) behind
  one poly contact: about 920 ohm a PMOS finger at the kit's high values (Magic's netlist: about
  1 kohm, lumped at the finger's middle). The gate capacitance behind it loses Q, and the pair's gm
  lags by about omega R C, which the tank sees as capacitance: 12 mS of gm delayed 6.6 ps at
  2.6 GHz looks like about 80 fF (arithmetic).
- What was done: spice/standin.py puts each pair device's gate behind that resistance
  (a third of its squares, the neck to the contact pad and one poly contact, over its fingers:
  23 ohm for each PMOS half, 54 ohm for each NMOS half at the kit's high values), so the row
  fullscale_drawn_r counts the loss. It costs 0.04 V of full-scale swing at ss_cold (0.864 to
  0.826 V before the DAC change). The lumped gate resistance alone also reproduces most of the rc
  netlist's frequency shift: the tank's AC bench at ss_cold, tail code 15, puts band 0 at
  2.585 GHz with it against 2.662 GHz on "c" and 2.563 GHz on the rc netlist (2026-12-26).
- At tail code 8, where the band rows are taken, the shift is smaller: the band bench on the
  stand-in (every drawn resistance, the kit's high values, the bank before note 31's mend) puts
  band 0 at 2.6283 / 2.6276 / 2.6097 GHz at tt / ss_cold / ff_hot, 10 to 17 MHz under the "c"
  figures (2.6418 / 2.6377 / 2.6269), and band 15 15 to 20 MHz lower, so every band row still
  holds there (`signoff sim` of a copy of signoff/pewlc_loss.toml with the band bench). The same
  figures at each corner's own values are in runs/rc/README.md. The top band's margin is the whole
  macro's work (architecture, the band edges at 2.62 GHz or more): contacting every finger at both
  ends (R/12 in place of R/3) would cut both effects by about four, and needs the pair redrawn.
  Not mended here.

## 33. CI time (design review R26)

- Seen: CI took 24.9 minutes (signoff/pewlc.toml 1,249 s), with three more configurations (the
  detector, the comparator, the drawn resistances) still to come, against the architecture's
  budget of 20 minutes for signoff/pewlc.toml and 8 for the rest.
- Cause: records with no row run at every corner in signoff/pewlc.toml (headroom, tailsweep,
  trip_cmp), and two circuit faults that rebuilt and re-extracted a block and reran a bench of the
  whole circuit at every corner (startup, and the band bench for band_step_min), about 240 s of
  the 302 s of faults.
- Fix: the three records move to runs/records/pewlc_records.toml (make sweep, make records); the
  coupling-capacitor fault is caught by pewlc_xcp's own row xcp_gneg, and the bank fault by a new
  row of pewlc_bank's bench, bank_carry_min (the smallest capacitance step of a major carry,
  0.5 LSB or more), each in seconds on the block alone. The bank fault still moves the model's
  f_b15_ghz (make fault-model). The times of the run that closes this work are in the README.

## 34. The trip point moved with the DAC's reference

- Seen: the CI run in a fresh clone at commit 356e945 (2026-12-26, schematic detector and
  comparator, 30 fixed-seed samples at tt): trip error mean +10.8 mV, sigma 14.8 mV, so
  trip_3sigma read 55.2 mV (mean + 3 sigma) against 43.7 mV in the run before this work (mean
  +0.5 mV). The row (80 mV) held, with less margin.
- Cause, not separated by a run of its own: the DAC's reference fingers are narrower (note 28), so
  NBIAS, its gate voltage at 50 uA, sits higher and the detector's sinks (one finger of a DAC unit
  each, on NBIAS) carry about 10 % more, which moves the class-C followers' offset against their
  replica; the followers' split into two fingers (note 29) moved the trip about 4.5 mV at tt
  (a run of the schematic before and after the split).
- Fix: the references are set again from the trip bench's mean, as R2 sets them: VREFN 0.640 V in
  place of 0.635 V (VREFP - VREFN 0.410 V), from 2/a = 2.03 mV of swing a millivolt of reference.
  The figures of the run that closes this work are in the README.

## 35. Drawing the top cell (layout/pewlc.tcl)

The five leaves are placed and wired by one Magic script: the band bank (flipped) at the bottom,
the pair above it, the detector (flipped) above the pair, the DAC in the flank right of the pair's
transistors, the comparator right of the detector, and the divider's slot in the left flank. The
coil's terminals (OUTP, OUTN) are the top cell's m5 pins on the pair's trunks, between the pair's
transistors and the bank. `signoff run signoff/pewlc_top.toml` judges the flat macro (DRC, LVS,
Magic's LEF, and the row macro_gneg on the flat extraction). Failures met while drawing it:

- The detector's DET and REP plates reach its edge only as two m5 tabs at x = -13 and +13. The
  first wiring landed at x = -7 and +7 and joined the comparator to nothing. spice/top_wiring.py
  refuses a leaf pin whose net has no label in the top cell, which caught it ("the net of
  pewlc_det pin REP has no label"). The wires now land on the tabs, and REP carries a jog so that
  DET and REP have the same length on the same layer.
- Magic's hierarchical extraction of the placed leaves puts large negative capacitances on leaf
  nets, with no top-level wiring drawn at all: -37.6 fF on the DAC's IBIAS and -57 fF on OUTP in
  the bare placement (leaves read from their GDS). They belong to Magic's hierarchical netlist of
  each leaf, not to signoff's flat leaf netlists that the benches simulate. So the top cell's own
  wiring is taken as the wired top's extraction less that of the same placement without wiring
  (pewlc_placed), pair by pair of nets, and written as capacitors on the macro's nets
  (`make top`, build/top/wiring.txt).
- Writing the leaves back out from Magic's reading of their GDS turned every res_high_po into
  res_generic_po: LVS of the flat top found 8 resistors of the wrong kind, and the flat macro's
  negative-conductance ratio read 2.05 at ff_hot, because the gate-bias resistors were about 40
  times too low. The leaves are now read with `gds readonly true`, so their GDS is copied out
  unchanged: LVS matches and the ratio reads 3.25 / 3.41 / 2.96.
- The pair's height follows its fixed capacitance's finger width (W 1.68 made it 3.06 um
  shorter), and the joint to the bank opened (the bank's OUTN had no label). The script reads
  the pair's bounding box from its GDS.
- OUTP's and OUTN's wiring differed by 3.7 %: the DAC and the TAIL, NBIAS and VDD entries sit beside
  OUTN's trunk only. Their ends are mirrored at the pair's left edge, and a VSS strip mirrors the
  DAC's edge beside OUTP's trunk (until the divider fills that flank): 65.1 against 65.7 fF,
  0.92 % (build/top/wiring.txt, final layout).
- DRC on the way: m5 width where a via4 pad met a 1.6 um pad, m3 spacing and minimum area at the
  strap stacks, wide-metal m3 spacing (0.4 um beside m3 over 3 um wide).

## 36. The trunks' resistance (design review R16)

- Seen: the pair's own trunk from its port up to the PMOS pair was 64 um of 2.4 um m5, about
  0.86 ohm at the kit's high values (runs/rc/trunk_geometry.py on the old GDS), against the budget
  of 0.1 ohm a side from each coil terminal to the farthest tank capacitance.
- Fix in the pair (layout/pewlc_xcp.tcl): each trunk is m5 over m4 across its whole half, 37.9 um
  wide over the fixed capacitance and 27 um beside the transistors, with via4 arrays between them,
  the PMOS output buses as tall as their rows and m5 arms over every output bus. From the port to
  where the PMOS bus leaves the trunk: 0.066 / 0.056 ohm (OUTP / OUTN), to the bottom of the fixed
  capacitance 0.035 ohm. Drawing the arms with the mirroring helper shorted OUTP to OUTN (each
  PMOS bus's image is mirrored in y too), and via4 over via3 broke the via arrays; both fixed.
  Cost: 60 fF more to VSS a side and 12 fF between OUTP and OUTN, re-centred (note 37).
- Fix in the top cell: each trunk drops onto its bank plate in one m5 sheet and runs round the
  plate's sides and far edge over the bank's dummy units, and the coil terminals sit 1.5 um below
  the pair's port band. The figures trade resistance against the wiring's capacitance; every
  attempt is the trunk geometry at the kit's high values, worst of the bank's far units and the
  detector's plate's far end (0.4 um grid, the last at 0.2 um), and build/top/wiring.txt:

| attempt | worst resistance, ohm | OUTP / OUTN wiring, fF |
|---|---|---|
| one sheet from the pair to the plate's near edge (bank 7.43 um) | 0.112 (bank) | about 29 / 31 |
| and down the plate's outer side | 0.102 | not extracted |
| round the plate on three sides, 7.5 um strips | 0.093 (0.098 detector) | 84.5 / 85.1 |
| 5 um strips, two sides | 0.102 | 53.8 / 55.3 |
| 6 um strips round three sides | 0.098 | 66.9 / 67.7 |
| the sheet over the bank's switch column cut back | 0.107 | 57.2 / 57.3 |
| cut back less | 0.101 | 62.5 / 62.7 |
| and the coil terminals 1.5 um lower (kept; bank 7.66 um) | 0.0996 (detector), 0.0987 (bank) | 65.1 / 65.7 |

- Result (`make top`, build/top/trunks.txt, final layout): 0.0996 ohm to the detector's plate's
  far end, 0.0987 to the bank's far unit, 0.085 to the bank's port and 0.064 to the PMOS bus, each
  side; the start-up stand-in takes 0.064 ohm for the pair and 0.085 ohm for the bank in place of
  the 0.1 ohm budget. The wiring budget of 60 fF a side is missed by about 5 fF: under the bank's
  top row of dummy units the sheet cannot shrink without leaving 0.1 ohm (signoff/pending).
- Not a tool figure: signoff's rc extraction of the whole flat macro is in runs/rc/README.md where
  it was run.

## 37. Margin on both band edges (design review R23)

- Seen: the sixteen corners of ss/ff, 1.62/1.98 V, -40/85 C and passives low/high put band 15 at
  2.2942 GHz at ss, 1.62 V, 85 C, passives low and band 0 at 2.6176 GHz at ss, 1.98 V, 85 C,
  passives high (band bench, tail code 8, extracted, before this work); and the drift at
  ss, 1.62 V, 85 C with the passives high read 0.229 MHz in the 44 ns slots, over the 0.2 MHz row.
- Cause of the drift: a bit that turns off is pulled up by its weak pull-ups, slowest at ss and
  85 C, and the frequency was still moving when the slot's windows were counted. The band-select
  logic that the specification plans waits S reference cycles after each band change before it
  counts (60 ns or more), so the bench's slot was lengthened to 52 ns rather than the pull-ups
  widened, which would load the bank's off state further (note 26).
- Fix: the bank's unit grows from 7.43 to 7.66 um (6 % more bank, schematic and layout alike), and
  the fixed capacitance's fingers from W 1.85 to 1.68 take back the pair's wider trunks (note 36),
  the top cell's wiring and the divider's 20 fF placeholder. The band bench at the ten corners of
  signoff/pewlc.toml and pewlc_crossings.toml (extracted, 2026-12-26, at commit be1e555): band 0 at
  2.6264 GHz or more (ff_caphigh), band 15 at 2.2747 GHz or less (ss_hot_caplow), steps 19.3 to
  43.1 MHz, drift 0.068 MHz or less. The sixteen corners on the same design (`make corners`,
  runs/corners) keep both edges too (band 0 at 2.6264 GHz or more, band 15 at 2.2747 GHz or
  less), and put the largest step at 43.96 MHz at ff, 1.62 V, 85 C with the passives high, a
  corner none of the crossings held: it joins them as ff_hot_lowv_caphigh. The CI run's figures
  are in the README.
- Cost: the bank's switches are unchanged, so its Q with every unit on falls from 41.6 / 36.8 /
  40.1 to 39.2 / 34.7 / 37.8 at tt / ss_cold / ff_hot (bank_c, the fresh-clone run at 2e35019),
  and its area grows from 9132.7 to 9458.6 um2. With the bank alone widened and the old 0.1 ohm
  trunk budget in the stand-in, fullscale_drawn_r fell to 0.903 V at ss_cold (a helper's run on
  the bank before the top cell); with the trunks' drawn resistance it is 0.928 V (the CI run).
  Wider switches in bits 2 and 3 are the next step if that margin is needed.

## 38. The macro's area

- Seen: the five leaves' bounding boxes add up to 31,662 um2 before the ring and the divider, and
  the macro's box is 57,763 um2 (`signoff run signoff/pewlc_top.toml`, pewlc.area_um2), against a
  budget of 0.04 mm2 with the divider's slot.
- Cause: the leaves' shapes do not tile. The DAC (84 by 72 um) fits in no flank of the pair
  (38 um wide beside the bank's width), and the tank's leaves must stack on one axis for mirrored
  trunks (bank, pair and detector: 59 + 120 + 64 um tall), so the box is the stack's height by the
  bank's width plus the DAC's.
- Attempts, floorplans worked out from the leaves' boxes with a 5 um ring: the comparator above the
  detector on the axis (about 59,000 um2); the comparator beside the detector and the DAC beside
  the pair's transistors (drawn, 57,763 um2); the DAC turned a quarter turn into the flank (about
  55,500 um2, with 60 um of TAIL across the DAC, against 4 um drawn). A box of 0.04 mm2 needs the
  DAC redrawn as a column beside the pair. Open in signoff/pending.

## 39. The corner record trusts no log that it cannot check

- Seen: `signoff sim` keeps no verdict for each run, only its deck and log, and an old or voided
  run can still hold figures; and the corners' configuration copies signoff/pewlc.toml's cells,
  so it could fall behind it.
- Fix: `make corners` empties build/corners first, and runs/corners/record.py checks each run's
  conditions against its deck's first line, fails a run whose log holds an ngspice error or prints
  a figure other than exactly once, and compares the configuration's cells and spice section with
  signoff/pewlc.toml. Any of these gives a failed row or a failed target, after the record is
  written.

## 40. The trip error exceeded 80 mV at ff_hot on the tank's own waveform

- Seen: driven by the tank itself (the macro at band 15, codes held one trial each), the schematic
  detector and comparator tripped at 1.138 V of differential peak swing at ff_hot against 1.123 V
  on a pure 2.45 GHz sine, and 30 fixed-seed samples gave 3 sigma of about 44 mV there: 82 mV of
  untrimmed error against at most 80. The trip bench drove a sine behind 150 ohm a side and CI
  judged the row at tt alone, so neither the waveform nor the corner showed. With the trip bench
  driven by the macro (benches/trip.sp) and the row trip_3sigma_corners at every corner, 30
  samples a corner (schematic, 2026-12-27): tt mean +2.8, 3 sigma 42.5 mV (+45.3); ss_cold mean
  -32.0, 3 sigma 36.7 mV (-68.7); ff_hot mean +29.9, 3 sigma 61.7 mV (+91.6).
- Cause, the systematic part: the class-C follower settles where its peak current, not its mean,
  matches the sink, and its offset against the DC replica, 0.5 nUt ln(2 pi Vpk / nUt) in weak
  inversion, grows with temperature (the sine bench: -30.3 mV at ss_cold, +20.7 at ff_hot against
  tt). The tank's waveform moves the trip again, because the followers take each side's
  single-ended peak and the common-mode harmonics sit at the differential peak: +5 mV at tt, -7 mV
  at ss_cold and +13 mV at ff_hot against the sine (no mismatch, base design, the trip bench with a
  ramp of 1 mV a strobe).
- Cause, the random part, from the trip's change with a 10 or 20 mV gate offset on each device
  (the sine bench at ff_hot, base design) times the kit's Vth sigma: the comparator's latch PMOS
  M3/M4 (W 2 L 0.15, 10.7 mV) 87 mV^2 of swing, its input pair 59, the detector's sinks (W 4 L 0.5,
  2.8 mV) 55, the reset switches MR1/MR2 (W 0.65 L 0.15, 32 mV) 46, the latch NMOS 20, the
  followers 18. At ss_cold the latch's share is small (11 mV^2): the input pair's gain before the
  latch engages is about its gm/Id times the latch PMOS's threshold, highest there.
- Fix: the replica's sink MSR1 carries four times the DET sink's current (eight fingers against
  two, W 3 L 1 each), so the replica follower runs at about the class-C follower's peak current
  density and the two offsets drift alike; both sinks go from L 0.5 to L 1 (Vth sigma 1.5 mV against
  2.8, their share at ff_hot from 55 to about 10 mV^2). VREFP is set again from the trip bench's
  30-sample mean at tt: 1.132 V (VREFP - VREFN 0.492 V). The sinks' row in layout/pewlc_det.tcl is
  twelve fingers, D R R R R S S R R R R D, with MSD1 at its centre, and the bias resistors move out
  to make room (DRC and LVS met, droop 7.5 to 8.0 mV/ns and coupling ratio 0.958 to 0.967,
  extracted detector alone).
- Result, 30 samples a corner on the tank (schematic detector and comparator, 2026-12-27): tt mean
  0.0, 3 sigma 41.9 mV (-41.8 to +41.9); ss_cold mean -16.3, 3 sigma 43.0 mV (-59.3 to +26.6);
  ff_hot mean +3.9, 3 sigma 58.5 mV (-54.6 to +62.4). Without mismatch the sine bench reads
  1096.3 / 1089.2 / 1097.0 mV at tt / ss_cold / ff_hot, a spread of 7.8 mV against 51 before.
- Tried and not taken, each from the sensitivity runs and benches/cmp_decide.sp at ss_cold on the
  schematic (2.10 ns before; the extracted comparator takes about twice the schematic's time
  against the 5 ns row): the latch and reset devices enlarged (M3/M4 W 4 L 0.3, M5/M6 W 2 L 0.3,
  MR1/MR2 W 1 L 0.5), 3.90 ns; the input pair doubled (W 32, dummies W 28), comparator variance at
  ff_hot from 212 to 76 mV^2 at an unchanged 2.10 ns, but the kickback moved from about -1 / +1 mV
  to -2.4 / +1.5 mV over the corners with the best dummy width, beyond the 2 mV budget; the latch
  PMOS alone at W 3 L 0.2, no gain (its sensitivity rose as its sigma fell). The reset switches at
  W 0.65 L 0.35 (variance 46 to 9 mV^2 at ff_hot, decision time unchanged) are the next lever if the
  ff_hot spread needs one; the comparator is not changed here.
- A faster trip bench was tried first, a binary search on IBIAS with a decision every 15 to 30 ns:
  NBIAS (20 kohm and 1 pF in the DAC) and the tank's amplitude settle over tens of nanoseconds after
  each step, so DET - REP drifted between steps and the decisions went wrong. The bench now reads
  the detector's line from two settled holds and brackets the comparator's threshold by DET - REP
  at each strobe of a slow ramp, which no such lag can bias.

## Review findings: the evidence

The review table is doc/design_review.rst. What follows is the evidence behind each finding that
was closed before the fixed capacitance was redrawn (notes 23 to 25), as it was recorded then.

Each finding of the plan's design reviews, with the test or the recorded run that shows it closed,
or plainly open. The first two tables were closed before any block was drawn, so their figures are
from the schematic (xschem netlists of build/xschem with the kit's models) and name the run that
made them; the third table's figures say whether they come from the schematic or from the
extracted blocks (pewlc_xcp, pewlc_dac and pewlc_bank are drawn; pewlc_det and pewlc_cmp are not).
Commands run from the project's root; "the sign-off run" is `signoff run signoff/pewlc.toml` as CI
runs it (its table is in the README).

### First review of the architecture (R1 to R9)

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

### Second review of the plan (cases 1 to 5)

| case | finding | status | test or recorded run |
|---|---|---|---|
| 1 | calibration could run on a disabled oscillator and lock in code 15 | fixed | pewlc_cal has an en input, the same EN as the DAC's: EN low holds it in reset (tail 0, done 0), EN's rise passes the reset synchroniser, and each rise starts a calibration (rtl/pewlc_cal.sv). The logic bench (tb/pewlc_cal_tb.sv, row fsm_bench) runs reset released before EN, EN dropped mid-run and EN low then high; the co-simulation hand test (tests/cases/cosim/run.sh) releases reset before EN. The whole benches apply EN before reset; bandchange takes EN low then high. |
| 2 | calibrated swing checked only at band 8 | fixed: rows added | Benches whole_b0 and whole_b15 (the whole circuit at band codes 0 and 15) and the rows edge_swing_b0 and edge_swing_b15 (0.8 to 1.4 V, every corner) in signoff/pewlc.toml: band 0 1.043 to 1.121 V, band 15 1.047 to 1.085 V (band 15 at ss_cold saturates at code 15 with 1.047 V); all met. |
| 3 | a band change after calibration takes the swing out of range | rule defined; fixed: row added | The rule: DONE and the tail code hold only for the band they were found at; a band change must be followed by EN low then high, or a reset (rtl/pewlc_cal.sv header, README). Bench bandchange: calibrate at band 0, change to band 15, EN low then high, calibrate again; row recal_swing (0.8 to 1.4 V, tt): band 0 calibrated to 1.045 V; on band 0's code, band 15 swings 0.725 V, below 0.8 V (the case held); after EN low then high, code 12 and 1.057 V at 2.221 GHz, DONE again at 2005 ns; DONE was 0 while EN was low. |
| 4 | band coverage proved at a tail code calibration never selects | fixed: rows added | Rows edge_freq_b0 (at or above 2.60 GHz) and edge_freq_b15 (at or below 2.30 GHz), every corner, at the code that calibration selects (benches whole_b0, whole_b15): band 0 at 2.626 GHz or more (ff_hot), band 15 at 2.262 GHz or less (ff_hot), at codes 8 to 9 (band 0) and 12 to 15 (band 15); the case did not hold for this design, and the rows stay. |
| 5 | the trip search could redraw mismatch at every amplitude | already handled, and checked | The sign-off keeps one mismatch draw across alterparam and reset within a run; the trip bench prints trip_vth_drift_uv, the change of the REP follower's and the comparator input's threshold between the first and last step of the search: 0 in every one of the 30 samples, while the thresholds differ between samples (docs/notes-det-cmp.md). |

### Review of the first landing, and the second review's R10 to R14

| ID | finding | status | test or recorded run |
|---|---|---|---|
| start-up window | benches/startup.sp took its final value from 140 to 160 ns, inside the window it judged | fixed | The run lasts 260 ns and the final value comes from 220 to 260 ns; settling is still judged against 150 ns after EN (design notes 15). The startup row in CI, on the extracted blocks at every corner and at the crossings. |
| comparator dip | pewlc_cmp's X1/X2 dipped to -0.64 V at the strobe, forward-biasing a drain junction | fixed at the cause | The reset switches of X1/X2 take CKB delayed by two inverters (design notes 14). benches/trip_cmp.sp prints cmp_x_min_v: -0.147 V at tt, -0.091 V at ss_cold (schematic, `signoff sim signoff/pewlc.toml trip_cmp --corner ss_cold,tt`, now `runs/records/pewlc_records.toml`); trip_3sigma in CI with the mended comparator. |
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
