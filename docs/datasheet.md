# pewlc datasheet: self-calibrating 2.4 GHz LC VCO core, SKY130

A user's guide to the pewlc VCO core: what it is, how to connect and start it, what it does at the
corners, and how far to trust each figure. Every figure names its source (extracted: pewlc_xcp,
pewlc_dac and pewlc_bank simulated from their extracted layouts inside the top cell's extracted
wiring, with pewlc_det and pewlc_cmp as schematics, which the trip row's mismatch needs; extracted
with R: the same with every drawn series resistance written in; flat macro: signoff's extraction
of the whole drawn top cell; schematic; model: the Verilog-A model) and the run that made it.
"The sign-off run" is `bash .ci/run` (make test) in a fresh clone on 2026-12-26 at commit 730720d
(and again at 2e35019, with the same figures), which runs `signoff run` on every configuration in signoff/; the README's results table comes from
the same run.

Sign-off: every configuration in signoff/ ends in SIGNOFF PASS in the sign-off run. What stays open
(a stretch row missed, aims for the fixed capacitance and the bank with resistance, the macro's
area and its trunks' wiring capacitance over their budgets) is under "Status and limits" at the
end.

## 1. The design

pewlc is the LC VCO core of a 2.4 GHz ISM-band frequency synthesizer on sky130A, for 1.62 to
1.98 V and -40 to 85 C. A complementary cross-coupled pair (pewlc_xcp) drives an off-chip 2 nH coil
of Q 10. A 4-bit band bank of MIM capacitors (pewlc_bank) tunes it in sixteen bands from 2.30 GHz or
below to 2.60 GHz or above. A 4-bit binary tail DAC (pewlc_dac, about 4.3 mA full scale) sets the
current. At start-up a peak detector (pewlc_det), a StrongARM comparator (pewlc_cmp) and a
calibration FSM (pewlc_cal) run a binary search on the tail code: the core settles on the largest
code whose swing is at or below the detector's threshold (1.10 V differential peak), so it runs on
the least current that gives a swing between 0.8 and 1.4 V.

```
 VDD ─────────────┬───────────────────────────┬──────────────
            ┌─────┴─────┐  coil (off chip)       │
            │ pewlc_xcp │  2 nH, Rs 3.08 ohm     │
   OUTP ◄───┤ PMOS pair ├──────/\/\/\───────────┤──► OUTN
     │      │ NMOS pair │◄ NBIAS                 │    │
     │      └─────┬─────┘                        │    │
     │           TAIL        ┌────────────┐     │    │
     │      ┌─────┴─────┐    │ pewlc_bank │◄ B[3:0] (band code)
     │      │ pewlc_dac │◄ T[3:0], EN, IBIAS 50 uA
     │      └───────────┘──► NBIAS
     └──► pewlc_det ── DET, REP ──► pewlc_cmp ── CMPQ ──► pewlc_cal ──► T[3:0], DONE
                ▲ VREFP, VREFN         ▲ STROBE ◄──────────┘   ▲ CLK 50 MHz, RST_N, EN
```

The sizes of the pair, the DAC unit, the fixed capacitance and the bank's unit and switch come from
a PVT-aware Cuckoo Search (sizer/, after the thesis on Cuckoo Search for automated CMOS analog
design, sections 2.3, 4.2 and 5.3), then were re-centred by hand for the extracted layout
(docs/design-notes.md, notes 12 and 18). The fixed capacitance was then redrawn so that its well's
charge enters beside every gate, 396 one-finger pfets a side (W 1.85 L 0.35) between n-tap ring
sides, and re-centred again (notes 23 to 25); the bank's pull-ups scale with each bit so that a
band change settles (note 26). With every drawn series resistance counted, the pair's replica sets
the tail node lower (0.23 V at ss_cold), the DAC's full scale is 10 % higher and the bank's switch
paths are redrawn, so that the full-scale swing at band 15 stays 0.9 V or more (notes 28 and 31).
The whole macro is drawn as one cell (section 7): the pair's m5 trunks cover each half of it and
reach the bank and the detector, at 0.1 ohm a side or less from the coil's terminals to the farthest
tank capacitance. To give both band edges 20 MHz of margin with the detector and comparator as
schematics, the bank's unit grew to 7.66 um and the fixed capacitance's fingers were narrowed to W
1.68 for the trunks, the top cell's wiring and the divider's reserved load (notes 35 to 37).

## 2. Ports

The analog macro (subcircuit and drawn cell pewlc: layout/pewlc.tcl, its LEF abstract
build/layout/pewlc.lef; schematic spice/pewlc.spice):

| port | direction | where on the drawn macro | what |
|---|---|---|---|
| VDD, VSS | supply | the outer (VDD) and inner (VSS) m4 rings | 1.62 to 1.98 V |
| OUTP, OUTN | analog out | m5 pins on the pair's trunks, between its transistors and the band bank | the tank nodes and the coil's terminals; bring the coil's leads to them on m5; any load adds to the tank (about 1.8 pF differential at band 0) |
| IBIAS | current in | top edge, m5 | 50 uA from the reference block (into the DAC's diode) |
| VREFP, VREFN | analog in | top edge, m3 | the detector's references, VREFP - VREFN = 0.492 V (1.132 and 0.640 V) for a 1.10 V threshold; from a reference through about 1 kohm with 10 pF |
| EN | logic in | right edge, m3 | enables the tail DAC (low: every bit off, no oscillation) and, at pewlc_cal, starts a calibration on each rise |
| B3..B0 | logic in | right edge, m3, along the bank's bottom | band code; a high bit adds capacitance, so band 0 is the highest frequency |
| T3..T0 | logic in | right edge, m3 | tail code, from pewlc_cal |
| STROBE | logic in | right edge, m3 | comparator clock, from pewlc_cal |
| CMPQ | logic out | right edge, m3 | comparator decision, high when the swing is above the threshold |

Logic inputs have on-cell inverters; drive them with a logic gate (the benches use 100 ohm and
66 ps edges). The calibration FSM (rtl/pewlc_cal.sv, synthesisable SystemVerilog):

| port | direction | what |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous assert, synchronous release |
| en | in | the same EN as the macro's; low holds the FSM in reset (tail 0, done 0) |
| cmp | in | CMPQ |
| tail[3:0] | out | to T3..T0 |
| strobe | out | to STROBE, high for the tenth clock cycle of each trial |
| done | out | high after the fourth trial, 43 or 44 clock cycles after the later of rst_n and en rising |

## 3. Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| coil (off chip) | | 2 nH, Q 10 at 2.45 GHz (Rs 3.08 ohm) | | |
| IBIAS | | 50 | | uA |
| VREFP - VREFN | | 0.492 | | V |
| calibration clock | | 50 | | MHz |

The corners of every result: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high),
ff_hot (ff, 1.98 V, 85 C, passives low); the crossings ss_caplow (ss, 1.62 V, -40 C, passives low),
ff_caphigh (ff, 1.98 V, 85 C, passives high), ff_hot_lowv (ff, 1.62 V, 85 C).

## 4. Using it

1. Power up with EN low and RST_N low: no tail current, no oscillation.
2. Wait until VDD, IBIAS and the references VREFP and VREFN have settled. The calibration compares
   the swing with VREFP - VREFN at every trial, so a calibration that starts while the references
   still ramp with the supply keeps codes that were judged against a wrong threshold, and can end
   below 0.8 V. Raise EN or release RST_N only after that.
3. Set the band code B3..B0 and release RST_N.
4. Raise EN. pewlc_cal tries tail code 8, then 12 or 4, and so on (MSB first), holding each code
   for ten clock cycles (200 ns) and strobing the comparator in the tenth; the core starts from
   noise at the first trial (at full tail code it settles within 30 ns, the startup row). DONE
   rises after the fourth trial: in the whole bench, EN rises at 10 ns, RST_N at 30 ns, and DONE
   at 885.5 ns, 43 clock cycles after RST_N's release.
5. The tail code and DONE hold for that band only. After a band change, take EN low, then high,
   to calibrate again (the bandchange bench: band 15 on band 0's code swings 0.734 V, below 0.8 V).

## 5. Results

### 5.1 The specification's rows (signoff/pewlc.toml), worst over the corners

| quantity | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| band 0 frequency (band_top) | tail code 8 | at least 2.60 GHz | 2.6486 | 2.6428 | 2.6351 GHz | extracted |
| band 15 frequency (band_bottom) | tail code 8 | at most 2.30 GHz | 2.2035 | 2.1517 | 2.2426 GHz | extracted |
| smallest adjacent band step (band_step_min) | tail code 8, no inversion | at least 5 MHz | 21.56 | 23.15 | 19.30 MHz | extracted |
| largest adjacent band step (band_step_max) | tail code 8, each band settled | at most 45 MHz | 37.55 | 42.12 | 33.21 MHz | extracted |
| start-up, settled within 10 % (startup) | band 15, tail code 15, from EN | at most 150 ns | 28.9 | 24.7 | 29.0 ns | extracted |
| calibrated swing, differential peak (cal_swing, main_tt) | band 8, whole circuit with the FSM | 0.8 to 1.4 V | 1.085 (code 9) | 1.049 (code 10) | 1.053 V (code 9) | extracted |
| frequency after calibration (main_freq_tt) | band 8 | | 2.3804 | 2.3384 | 2.4008 GHz | extracted |
| total power after calibration (power_tt) | band 8, supply and IBIAS, logic not in it | at most 12 mW at tt | 4.97 | 4.80 | 5.47 mW | extracted |
| trip error, 3 sigma about the mean (trip_3sigma) | 30 fixed-seed mismatch samples, untrimmed | at most 80 mV | -44.8 to +44.2 mV | | | schematic (detector, comparator) |
| model frequency error (model_freq) | bands 0, 8, 15 at the calibrated code | at most 1 % | 0.12 | 0.33 | 0.04 % | model against extracted |
| logic bench (fsm_bench) and reset test (fsm_reset) | 281 calibrations; Icarus | 0 failures, 0 unknown | 0, 0 | | | RTL |
| flow (flow_violations, setup and hold slack) | sky130hd, 50 MHz, 5 % derate, slow and fast | 0, at least 0 ns | 0 violations, setup 10.75 ns, hold 0.10 ns | | | routed FSM |
| phase noise at 1 MHz (stretch), a Leeson ESTIMATE from .noise | band 8, tail 8 | at most -110 dBc/Hz | -124.7 dBc/Hz | | | extracted, estimate |
| supply pushing (stretch) | band 8, tail 8 | at most 50 MHz/V | 65.8 (missed) | 31.4 | 59.1 MHz/V (missed) | extracted |

### 5.2 The project's own rows

| quantity | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| band 0 and band 15 with margin (band_top_margin, band_bottom_margin) | tail code 8 | at least 2.62 / at most 2.28 GHz | 2.6486 / 2.2035 | 2.6428 / 2.1517 | 2.6351 / 2.2426 GHz | extracted |
| a band's drift between two windows in its slot (band_settled) | band bench, every band | at most 0.2 MHz | 0.010 | 0.065 | 0.011 MHz | extracted |
| calibrated swing, band 0 (edge_swing_b0) | whole circuit | 0.8 to 1.4 V | 1.080 (code 7) | 1.001 (code 7) | 1.124 V (code 8) | extracted |
| calibrated swing, band 15 (edge_swing_b15) | whole circuit | 0.8 to 1.4 V | 1.035 (code 10) | 1.039 (code 12) | 1.115 V (code 11) | extracted |
| band 0 at the calibrated code (edge_freq_b0) | whole circuit | at least 2.60 GHz | 2.6517 | 2.6488 | 2.6351 GHz | extracted |
| band 15 at the calibrated code (edge_freq_b15) | whole circuit | at most 2.30 GHz | 2.2034 | 2.1446 | 2.2417 GHz | extracted |
| swing after a band change 0 to 15 and EN low-high (recal_swing) | whole circuit | 0.8 to 1.4 V | 1.035 V | | | extracted |
| logic on the model's tables (model_fsm) | 48 calibrations: 16 bands, 3 thresholds | 0 failures | 0 | 0 | 0 | model, RTL |
| full-scale swing with every drawn series resistance (fullscale_drawn_r) | band 15, tail code 15, the kit's high sheet and contact values at every corner, the trunks' drawn resistance | at least 0.9 V | 1.091 | 0.928 | 1.089 V | extracted with R |
| the whole drawn macro's negative conductance over the coil's loss (macro_gneg, signoff/pewlc_top.toml) | band 15, tail code 15, at the tank's resonance | at least 2.5 | 3.25 | 3.41 | 2.98 | flat macro |
| power after calibration, band 0 / band 15 | whole circuit | | 3.95 / 5.48 | 3.47 / 5.65 | 4.92 / 6.59 mW | extracted |

At the eight crossings (signoff/pewlc_crossings.toml, same run; runs/crossings/README.md): band 0 at
2.6264 GHz or more (ff_caphigh), band 15 at 2.2747 GHz or less (ss_hot_caplow), steps 19.45 to 43.96
MHz (the largest at ff, 1.62 V, 85 C with the passives high), drift 0.069 MHz or less, start-up 32.3
ns or less (ss, 1.98 V, 85 C with the passives high); all met, with both edge margins, the detector
and comparator as schematics. The drawn blocks alone (their own configurations, per-finger
extraction): the pair's negative conductance at full scale 3.63 to 4.53 times the coil's loss (at
least 2.5); the DAC's full scale 4.283 to 4.303 mA (3.6 to 4.4) and its smallest step 257.5 uA over
30 mismatch samples (at least 133); the bank's LSB 46.0 to 61.5 fF (35 to 65) and its smallest
major-carry step 0.966 LSB (at least 0.5); the detector's droop 6.03 to 7.51 mV/ns (at least 3) and
coupling ratio 0.959 to 0.968 (at least 0.95); the comparator's decision at 1 mV 1.14 to 4.06 ns (at
most 5, ss_cold the slowest).

With resistance the tank loses more than the capacitance-only figures show. On the layouts before
the top cell was drawn (`make rc`, runs/rc/README.md, which says which of its sections were made
again), at band 15 and ss_cold the fixed capacitance's drawn resistance added 0.80 mS and the
bank's switch paths 0.53 mS to the coil's 4.06 mS, and the pair's gate poly about 0.3 mS more.
With every drawn resistance at the kit's high values, the trunks' included, the full-scale swing
at band 15 is 1.091, 0.928 and 1.089 V at tt, ss_cold and ff_hot (fullscale_drawn_r above).
Expect the calibrated code to sit one or two codes higher than the tables above say; at ss_cold,
band 15, code 15 still gives 0.93 V.

DONE rises at 885.5 ns at every corner (whole benches: EN at 10 ns, RST_N at 30 ns). The logic's
own power is not in the figures above: the flow bench's OpenSTA estimate on the routed FSM at tt is
0.059 mW (inputs toggling one cycle in ten).

### 5.3 The model against the core (model bench, same run)

| | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| calibrated code at bands 0 / 8 / 15, model (threshold 1.10 V) | 7 / 9 / 10 | 7 / 10 / 12 | 7 / 9 / 10 | model, RTL |
| calibrated code at bands 0 / 8 / 15, whole circuit | 7 / 9 / 10 | 7 / 10 / 12 | 8 / 9 / 11 | extracted |
| frequency error at those codes, largest | 0.12 % | 0.33 % | 0.04 % | model against a separate extracted run |
| swing error at those codes, largest | 0.39 % | 0.03 % | 0.61 % | model against a separate extracted run |

The codes that differ at ff_hot come from the detector, which the model leaves out: the detector
trips above 1.10 V at ff_hot (runs/budget/trip.csv). The model calibrated at every band code and
corner is in runs/model/calibration.csv, made on the layouts before the top cell (`make
model-cal`; not made again here).

### 5.4 The sixteen corners

The band and start-up benches are also recorded on the whole macro at every combination of ss and ff
transistors, 1.62 and 1.98 V, -40 and 85 C, and passives low and high (`make corners`, outside CI;
runs/corners/README.md). The record gives, at each corner, band 0 and band 15, the largest and
smallest step and the largest drift at tail code 8, and the start-up time and full-scale swing at
band 15 and tail code 15. No row judges these corners, so use them to see how far each figure moves
beyond the corners of section 3. docs/datasheet/corners.py writes the table, with the worst corner
of each figure, from runs/corners/corners.csv into [datasheet/corners.md](datasheet/corners.md),
made at commit 0ea5c87 (2026-12-26) with pewlc_det and pewlc_cmp as schematics and the top cell's
wiring extracted apart from its leaves. Under those conditions both band edges keep their 20 MHz
margins at all sixteen, the largest step is 43.96 MHz (ff, 1.62 V, 85 C, passives high) and the
largest drift 0.069 MHz.

## 6. Error budgets

The budgets are generated by docs/datasheet/budget.py into docs/datasheet/budget.md from the
records of `make budget` (runs/budget/) and the model's calibration records (runs/model/), both
made on 2026-12-26 on the layouts before the top cell was drawn and the band re-centred, and from
that earlier sign-off run's values; they were not made again on the drawn macro. Today's worst
figures are given beside them.

The full tables are in [datasheet/budget.md](datasheet/budget.md). In short:

- **Coverage.** At tt, band 0 is 40.8 MHz above 2.60 GHz and band 15 77.9 MHz below 2.30 GHz. One
  cause at a time from tt, the largest moves are the passives (MIM, junction and gate oxide: -6.7 /
  +6.9 MHz at band 0, -53.5 / +53.1 MHz at band 15, as the MIM share of the tank grows with the band
  code), then the supply (+18.9 / -13.2 MHz at band 0, +13.5 / -10.7 MHz at band 15: the fixed
  capacitance follows the output common mode); the transistors' own corner and the temperature move
  either end by 2.4 MHz or less. The adverse shifts add to 23.0 MHz at band 0 and 69.5 MHz at band
  15, inside both margins. With pewlc_det and pewlc_cmp as schematics and the top cell's wiring
  extracted apart from its leaves, the worst measured combinations of the sign-off run are 2.6264
  GHz at band 0 (ff_caphigh) and 2.2747 GHz at band 15 (ss_hot_caplow): 26.4 and 25.3 MHz of margin
  to the specification, 6.4 and 5.3 MHz beyond the 20 MHz that the project keeps; the sixteen
  corners agree (section 5.4). The whole drawn macro, with its drawn detector and its wiring
  extracted flat, runs band 0 lower than these figures and keeps less than 20 MHz of margin at 1.98
  V, 85 C with slow or fast transistors and the passives high; band 0 still holds 2.60 GHz there.
- **Extraction** moved band 0 by -293 MHz and band 15 by -166 MHz at tt (extracted against
  schematic); the band was re-centred for the extracted blocks, so this is in the nominal. The top
  cell's own wiring (65.1 and 65.7 fF on OUTP and OUTN, build/top/wiring.txt) and 20 fF a side
  reserved for the divider are in the nominal too. By f dC / 2C, each further 10 fF on each side
  (5 fF differential against the 1.81 pF tank at band 0) lowers band 0 by about 3.7 MHz
  (an estimate, computed, not simulated).
- **Resistance.** The rows come from capacitance-only extraction. With every drawn series
  resistance (section 5.2) the tank's Q falls, so the swing at a given code falls and calibration
  picks a higher code, and the pair's gate poly delays its gm, which the tank sees as about 100 fF
  more at full scale: on the layouts before the top cell, band 0 fell 10 to 11 MHz at tail code 8
  on the stand-in (runs/rc/README.md). The band bench cannot run on the rc extraction itself.
- **Model.** The model's frequency lies within 0.43 % of the core at the calibrated codes: 11.4 MHz
  at band 0. A user who takes the coverage from the model should keep that in the budget.
- **Swing.** Calibration keeps the largest code whose swing is at or below the trip point, so the
  swing sits between the trip point less one code step and the trip point. The design's threshold
  is 1.10 V; the detector's trip point moves -27.8 / +23.2 mV over the corners and -44.8 / +44.2 mV
  with mismatch (3 sigma); one code step is at most 124 mV (the model, ff_hot, band 0, code 7 to 8,
  over the architecture's 120 mV since the DAC's full scale rose, design notes 28). The sum puts
  the swing between 0.903 and 1.167 V, 103 mV above 0.8 V and 233 mV below 1.4 V. Measured on the
  whole circuit at bands 0, 8 and 15 and the three corners (sign-off run, drawn macro): 1.001 to
  1.124 V.

## 7. Area

Measured on the drawn layouts (CELL.area_um2 of each cell's own sign-off configuration in the
sign-off run):

| cell | area | wiring capacitance | what is drawn |
|---|---|---|---|
| pewlc, the top cell | 57763.5 um2 | 3806.3 fF (the flat macro) | the five leaves, the pair's m5 trunks to the bank and the detector, DET and REP matched, VDD and VSS rings, logic pins on the right edge, the divider's reserved slot left of the pair (docs/layout/pewlc.png) |
| pewlc_xcp | 9430.5 um2 | 1342.2 fF | 2 x 2 common-centroid PMOS and NMOS pairs with dummies, OUTP/OUTN mirrored, m5 over m4 trunks across each half; the fixed capacitance under them, 396 one-finger pfets a side between n-tap ring sides |
| pewlc_dac | 6052.9 um2 | 731.2 fF | 15 units in one array, bits 3 and 2 common centroid, the reference at the centre, dummy rows |
| pewlc_bank | 9458.6 um2 | 630.3 fF | OUTP and OUTN halves mirrored about the switch column, bits grouped, a ring of dummy units; each bar meets its plates through a block of via2 |
| pewlc_det | 5960.3 um2 | 485.2 fF | the followers and the replica followers interleaved in one row between end dummies, the sinks in a second row; hold, coupling and bias parts mirrored about the OUTP/OUTN axis |
| pewlc_cmp | 759.6 um2 | 134.8 fF | the input pair as a 2 x 2 common centroid with the kickback dummies beside it, the latch, reset switches and SR latch mirrored about the cell's axis, the strobe buffer to one side |
| the five leaves | 31661.9 um2 | | |

Each cell: zero DRC errors (the kit's KLayout deck and Magic's rules) and an LVS match in its own
configuration, SIGNOFF PASS in the same run; the top cell's LEF abstract passes signoff's lef check.

The macro's box is 0.0578 mm2, over the architecture's 0.04 mm2: the leaves' shapes do not tile
(design notes 38, signoff/pending).

## 8. Curves

Drawn by docs/datasheet/plots.py (`make datasheet-png`) from the sign-off run's values and run logs
and from runs/model/parameters.csv.

| frequency per band code, each corner | swing per tail code, each corner |
|---|---|
| ![frequency per band code](datasheet/freq_per_band.png) | ![swing per tail code](datasheet/swing_per_tail.png) |
| **start-up, band 15, tail code 15** | **calibration at tt, band 8** |
| ![start-up](datasheet/startup.png) | ![calibration](datasheet/calibration.png) |

The layouts (docs/layout/render.py, `make layout-png`):

| pewlc_xcp | pewlc_dac | pewlc_bank |
|---|---|---|
| ![pewlc_xcp](layout/pewlc_xcp.png) | ![pewlc_dac](layout/pewlc_dac.png) | ![pewlc_bank](layout/pewlc_bank.png) |
| **pewlc_det** | **pewlc_cmp** | |
| ![pewlc_det](layout/pewlc_det.png) | ![pewlc_cmp](layout/pewlc_cmp.png) | |

## 9. The Verilog-A model

model/pewlc_vco.va (`make model` compiles it with OpenVAF into build/model/pewlc_vco.osdi; load it
in ngspice with `pre_osdi` or an `osdi` line in .spiceinit, and instantiate it as
`N1 OUTP OUTN B3 B2 B1 B0 T3 T2 T1 T0 EN VDD VSS pewlc_vco_m` with a `.model pewlc_vco_m pewlc_vco
...` card). It stands for the pair, the DAC and the bank: a cosine whose phase accumulates on an
internal ddt integrator at the band's frequency f_b, and whose differential peak swing is the tail
table a_t at the reference band 8, read at the band's scaled code r_b t, behind a first-order
envelope (tau 5 ns). It has no events. The detector, comparator and FSM are not in it.

Its parameters at a corner come from the model bench (benches/model.py), which writes them into its
run folder (model_params.spice); the three corners' sets of the sign-off run are in
runs/model/parameters.csv.

| parameter | unit | what | from |
|---|---|---|---|
| f0 .. f15 | Hz | frequency at band code b | the band sweep at tail code 8 (benches/band.sp) |
| a0 .. a15 | V | differential peak swing at tail code t, band code 8 | the tail sweep (benches/tailsweep.sp) |
| r0 .. r15 | 1 | tail-current scale of band code b: swing = a(r_b t) | the band sweep's swing at tail code 8, read back through the tail table |
| tau | s | envelope time constant, default 5 ns | not fitted: the model's start-up is a first-order approach, not the core's growth from noise |
| vcm_frac, vsmooth, rout | | output common mode (0.5 of the supply), input decode width (50 mV), output resistance (1 ohm) | defaults |

What it does not model: phase noise, pushing (its frequency does not move with the supply), the
frequency's dependence on the tail code (up to 0.43 % at ss_cold, the model_freq figure), the
start-up's growth from noise, the detector's trip point (the logic on the model uses 1.10 V),
and codes below 3, where the core does not start and the scaled table reads a small swing.
Its tests: tests/test_model.py (known answers in ngspice) and the model bench at every corner.

## 10. Status and limits

- Every row of every configuration is met in the sign-off run, and each configuration ends in
  SIGNOFF PASS (pewlc, pewlc_crossings, pewlc_loss, pewlc_top, pewlc_xcp, pewlc_dac, pewlc_bank,
  pewlc_det, pewlc_cmp). The stretch row pushing is missed at tt and ff_hot (65.8 and 59.1 MHz/V
  against 50) and gates nothing: the fixed capacitance's short gate follows the output common
  mode, and so the supply.
- With the fixed capacitance's drawn resistance alone the full-scale swing at ss_cold fell 11.0 %
  against "c" with the kit's high sheet values on the layouts before the top cell (runs/rc), where
  that aim is 10 %; with every drawn resistance it is 0.928 V, over the 0.9 V budget (section
  5.2). The start-up bench on the rc extraction itself would take about two days a corner
  (signoff/pending).
- The bank with every unit on has a Q of 34.7 at 2.45 GHz at ss_cold on "c" (39.2 at tt, 37.8 at
  ff_hot, the sign-off run's bank_c bench with the 7.66 um unit), under the architecture's 40; with
  its drawn switch paths it was 13.8 at ss_cold on the 7.43 um unit (docs/design-notes.md, notes
  20 and 31).
- The macro's box is 57,763 um2 against a budget of 0.04 mm2, and the trunks' wiring is 65.1 and
  65.7 fF against 60 fF a side (design notes 36 and 38; signoff/pending). The trunks meet their
  0.1 ohm and are equal within 1 %.
- pewlc_det and pewlc_cmp are drawn and signed off in their own configurations but are simulated as
  schematics in the whole-circuit rows; the drawn detector loads the tank with about 12 fF more than
  its schematic (design notes 29). The CML divider is not drawn: 20 fF a side stands at its taps in
  the benches. The band-0 margin is 26.4 MHz (1.0 %) at the worst crossing (ff_caphigh) on "c", with
  pewlc_det and pewlc_cmp as schematics and the top cell's wiring extracted apart from its leaves;
  on the layouts before the top cell the pair's gate poly took 10 to 11 MHz of it at tail code 8.
- Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; see the README.
