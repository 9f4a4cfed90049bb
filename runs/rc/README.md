# Resistance records of the drawn pair and bank

These records show where the tank's loss sits in the drawn pewlc_xcp and pewlc_bank, as signoff's
resistance extraction (parasitics "rc") sees it and as the drawn geometry gives it. The fixed
capacitance of pewlc_xcp is 396 one-finger pfets a side (W 1.85 L 0.35), each between two n-tap
ring sides, and the OUTP and OUTN ports sit on the m5 trunks at the top of the fixed capacitance.
The sections on the pair, the start-up stand-ins, the redrawn bank and the tank were made again
on 2026-12-26 by `make rc STARTUP_CORNERS=none JOBS=3` on the layouts of commit 432a7a0 (the
replica's RT at L 6, the DAC's full scale 10 % up, the bank's switch paths redrawn; the layouts
have not changed since); the fixed capacitance's geometry and its one-row bench are unchanged from the layouts
at commit ae5262c, and a section that was not made again names its run.

`make rc` reruns every one of them into build/rc, and build/rc/status.txt says how each step ended
(a step that printed no figure fails the target, while an rc row that is missed is a figure, not a
failure). With `STARTUP_CORNERS=none` the steps of that run took 3899 s in all on a
shared machine, 1428 s of it the tank's AC bench on the rc netlist of pair and bank (three
workers; TANK_CORNERS chooses its corners, and "none" leaves it out). If STARTUP_CORNERS names
corners, `make rc` also runs the start-up bench on the rc pair, which takes about two days a
corner (see below).

Sources: "extracted, c" is signoff's capacitance-only extraction, "extracted, rc" its resistance
extraction (Magic's extresist, the tech file's extract style ngspice), "geometry" is arithmetic on
the dimensions that runs/rc/geometry.py reads from build/layout/pewlc_xcp.gds with the kit's sheet
and contact values (libs.tech/combined/rescap, the corner's file) or Magic's (sky130A.tech), and
"bench" is benches/cf_group.sp. For the bank, "geometry" is runs/rc/bank_geometry.py on
build/layout/pewlc_bank.gds in the same way, and the tank's figures come from benches/tank_ac.sp.

## Files

| file | what |
|---|---|
| pewlc_xcp_rc.toml, pewlc_bank_rc.toml | copies of signoff/pewlc_xcp.toml and pewlc_bank.toml with parasitics "rc" (the bank's layout fault left out) |
| pewlc_rc.toml | a copy of signoff/pewlc.toml whose pewlc_xcp has parasitics "rc" and no merged netlist, for the start-up bench |
| paths.py | the resistance from each net's pin to every device terminal on it in an rc netlist, and the differential share of two groups that differ only by their gate's net |
| tie.py | a copy of an rc (or merged) netlist with chosen terminals of one device size moved onto their pins, optionally behind a series resistor a side (--series), merged into one instance a side (--merge), or with the near-open resistors clamped (--clamp) |
| geometry.py | the fixed capacitance's dimensions from the GDS, its gate and well resistance and Q (run it with $PYTHON_EXE, which has KLayout's module); --series prints a side's gate and well resistance for tie.py, --params the dimensions for the bench, --finger-ff the finger's capacitance that the Q figures use |
| cf_group.sh | runs benches/cf_group.sp at one corner with the kit's models in signoff's order and the dimensions from geometry.py |
| bank_geometry.py | the band bank's dimensions from the GDS, each bit's series resistance by part, the bank's Q with the bench's channel beside the rc mesh (--mesh), and the tank's loss added up (--tank); --series prints a unit's resistance for spice/standin.py, --series-bits each bit's |
| pewlc_tank_c.toml, pewlc_tank_rc.toml | copies of signoff/pewlc.toml with the tank's AC bench (benches/tank_ac.sp) alone, with every drawn block "c" (merged), or with pewlc_xcp and pewlc_bank both "rc" and pewlc_dac merged "c" |
| record.sh | everything above, into one folder (`make rc`; JOBS, STARTUP_CORNERS and TANK_CORNERS choose the workers, the start-up corners and the rc tank's corners) |

To run one part alone (geometry.py needs build/layout/pewlc_xcp.gds, from `make layout`):

    signoff sim runs/rc/pewlc_xcp_rc.toml xcp_gm --corner tt,ss_cold,ff_hot --out build/rc/xcp_rc -j 2
    python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice
    $PYTHON_EXE runs/rc/geometry.py
    $PYTHON_EXE runs/rc/bank_geometry.py --bench-c build/rc/bank_c --bench-rc build/rc/bank_rc --mesh build/rc/bank_rc/spec/bank_c/tt/cells.spice
    signoff sim runs/rc/pewlc_tank_c.toml tank_ac --corner tt,ss_cold,ff_hot --out build/rc/tank_c -j 3
    signoff sim runs/rc/pewlc_tank_rc.toml tank_ac --corner tt,ss_cold,ff_hot --out build/rc/tank_rc -j 3
    runs/rc/cf_group.sh tt build/rc/cf_group/tt
    signoff sim runs/rc/pewlc_rc.toml startup --corner ss_cold --out build/rc/startup_rc

The rc netlist is extracted once with Magic's nominal values and simulated at every corner, so its
wiring resistors do not follow the corner's res = "high" or "low". Every device's own model does.

Note that signoff runs ngspice with a .spiceinit of its own, which sets `ngbehavior=hsa` for the
kit. A deck rerun by hand without it gives other figures (on the L 0.5 layout of commit 74fb1fe,
the rc netlist's xcp_gm at ss_cold gave a ratio of 3.14 without it against 2.55 with it). The
reruns in record.sh (the tied netlists) take signoff's .spiceinit from the run's spice folder, and
cf_group.sh writes the same settings beside its deck.

## The fixed capacitance as drawn

`$PYTHON_EXE runs/rc/geometry.py` reads the dimensions from the GDS (KLayout,
2026-12-26):

- Each side has 22 columns of 18 fingers, W 1.85 L 0.35, at a row pitch of 3.03 um and a column
  pitch of 1.78 um. Every finger sits between two n-tap ring sides (0.17 um wide, 8.9 contacts a
  row a ring side), 0.34 um from the p+ source and drain, which are 0.29 um wide. The well current
  crosses 0.63 um of n-well on each side, the last 0.29 um of it under the p+, and spreads under
  the 0.35 um channel.
- Each gate has one poly contact and one mcon at each end, 0.235 um of poly from the channel. The
  pads of two neighbouring rows meet on m1 in each column, with one via1 onto an m2 plate (0.77 um
  high) across the half. The m5 trunk drops onto each of the 19 plates (the 17 channels between
  rows and the two ends of the array) at x = -13.76, through four via2, four via3 and one via4.
- The m5 trunk is 4.80 um wide over the array. The OUTP port sits on it at y = -58.70, and the
  drops lie at y = -59.71 to -113.71, so the nearest plate is 1.0 um of trunk from the pin and the
  farthest 55.0 um. Above the port the trunk (2.40 um wide) runs up to the pair, whose top end is
  66 um above the port.
- Each row's VSS strap (m2, 1.0 um high) has two via1 onto every ring side and onto every source
  and drain stripe.

The finger's C is 5.26 fF (the bench's ideal row at tt, 0.9 V, over its 22 fingers), 12.4 kohm at
2.45 GHz, and 2.08 pF a side. Each path is lumped as a ladder. Poly contacted at both ends gives
R/12, the well under the channel fed from both sides gives R/12, and the shared paths (plates,
trunk, straps) give their power-equivalent share. The well is charged with the whole C, so its
figures are an upper bound on its share of the loss. Under the p+ the well is pinched, so the
sheet value makes the access a lower bound. Figures are ohm and Q at 2.45 GHz (geometry):

| figure (geometry) | kit tt | kit ss_cold (high) | kit ff_hot (low) | Magic's values |
|---|---|---|---|---|
| finger: gate (poly R/12 21.2 ohm, ends in parallel, the column's via1) | 119 / 104 | 170 / 72.9 | 69.5 / 178 | 123 / 101 |
| finger: one gate end's neck, poly contact and mcon | 187 | 268 | 94.7 | 194 |
| finger: well access, one side | 579 | 689 | 469 | 324 |
| finger: well (both sides, taps, under the channel) | 339 / 36.5 | 415 / 29.8 | 269 / 45.9 | 200 / 61.9 |
| finger: gate and well | 458 / 27.0 | 585 / 21.1 | 339 / 36.5 | 322 / 38.3 |
| side: m5 trunk from the pin to the drops | 0.112 / 278 | 0.133 / 236 | 0.092 / 339 | 0.114 / 273 |
| side: gate feed (plates, stacks, trunk) | 0.261 / 119 | 0.392 / 79.7 | 0.168 / 186 | 0.263 / 119 |
| side: VSS straps | 0.091 / 344 | 0.101 / 309 | 0.081 / 387 | 0.091 / 344 |
| side: gate, fingers and feed | 0.562 / 55.5 | 0.820 / 38.1 | 0.344 / 90.9 | 0.573 / 54.5 |
| side: well, fingers and straps | 0.947 / 33.0 | 1.150 / 27.1 | 0.761 / 41.0 | 0.595 / 52.4 |
| side: gate and well | 1.509 / 20.7 | 1.970 / 15.8 | 1.104 / 28.3 | 1.168 / 26.7 |
| side: gate and well, without the trunk | 1.397 / 22.4 | 1.837 / 17.0 | 1.012 / 30.8 | 1.054 / 29.6 |

The well now sets most of the side's Q. At tt it is 0.95 of the side's 1.51 ohm. Its access is
0.34 square of n-well on each side, 290 ohm at tt with the two sides in parallel. The well's RC
does not depend on W, because the taps lie along the channel's length, and it scales with L and
with the tap-to-channel distance, so the shorter finger (L 0.35 against 0.5) raised the finger's
well Q from 24.6 to 36.5 at tt. The gate's two single poly contacts (187 ohm an end at tt) make
most of the finger's gate figure. The m5 trunk, which was a third of the side's series resistance
when the port sat at the pair, is now 0.11 ohm a side (7 %). If the coil meets the block at the
OUTP port, that power-equivalent figure is close to the architecture's budget of 0.1 ohm from a
coil terminal to the farthest tank capacitance. Measured to the farthest drop alone, the trunk is
0.33 ohm (55.0 um of 4.80 um m5 at the kit's 0.0285 ohm a square, arithmetic).

## One row on the bench (benches/cf_group.sp)

`runs/rc/cf_group.sh CORNER build/rc/cf_group/CORNER` writes the corner's model lines (as signoff's
header has them) and geometry.py's dimensions (cf_geometry.param) before the deck, and runs
ngspice. signoff does not run this deck itself, because it refuses a bench that instantiates none
of its cells. One row is 22 fingers as one instance with m, and each of its paths carries the
kit's sheet and contact values at the corner. The cases add one path at a time:

- ideal: every path shorted, the model alone;
- gate: the fingers' gate paths, the row's plate and its stack;
- well: and the well, taps, source and drain contacts and the strap at the kit's values;
- magic: the same with the well at Magic's 950 ohm a square and 185 ohm a tap contact;
- feed: the well case and the row's share of the m5 trunk from the pin (18 rows).

Figures are the row's C in fF at 2.45 GHz / Q (bench, 2026-12-26):

| corner, gate bias | ideal | gate | well | magic | feed |
|---|---|---|---|---|---|
| tt, 0.5 V | 97.7 / 645 | 97.7 / 72.2 | 97.6 / 27.1 | 97.6 / 35.2 | 97.5 / 25.1 |
| tt, 0.9 V | 115.6 / 538 | 115.6 / 61.0 | 115.3 / 22.7 | 115.5 / 29.5 | 115.3 / 21.0 |
| tt, 1.3 V | 122.7 / 504 | 122.7 / 57.4 | 122.4 / 21.3 | 122.6 / 27.7 | 122.4 / 19.7 |
| ss_cold, 0.5 V | 108.1 / 578 | 108.0 / 44.4 | 107.7 / 18.6 | 107.9 / 25.4 | 107.7 / 17.3 |
| ss_cold, 0.9 V | 118.5 / 522 | 118.5 / 40.4 | 118.1 / 16.8 | 118.3 / 23.0 | 118.0 / 15.7 |
| ss_cold, 1.3 V | 124.2 / 497 | 124.1 / 38.6 | 123.6 / 16.0 | 123.9 / 22.0 | 123.5 / 14.9 |
| ff_hot, 0.5 V | 79.1 / 814 | 79.1 / 147 | 79.1 / 46.9 | 79.1 / 55.6 | 79.1 / 42.8 |
| ff_hot, 0.9 V | 112.0 / 558 | 112.0 / 103 | 111.9 / 32.1 | 111.9 / 38.2 | 111.9 / 29.4 |
| ff_hot, 1.3 V | 121.1 / 513 | 121.0 / 95.7 | 120.9 / 29.5 | 120.9 / 35.2 | 120.9 / 27.1 |

The capacitance holds at 2.45 GHz (within 0.5 % of its 10 MHz value in every case), where the
first layout kept 27 % of it. The loss is a plain series resistance, and the bench agrees with the
geometry (feed case at tt, 0.9 V: Q 21.0 against 20.7). The shorter finger's C moves more with its
gate bias than the L 0.5 finger's did: at ff_hot the row holds 79.1 fF at 0.5 V and 121.1 fF at
1.3 V (bench), where the L 0.5 row of 16 fingers held 98.3 and 125.4 fF (bench, 2026-12-25).

## pewlc_xcp on xcp_gm

`signoff sim signoff/pewlc_xcp.toml xcp_gm` and the same of runs/rc/pewlc_xcp_rc.toml give, at tt,
ss_cold and ff_hot (extracted c and extracted rc, `make rc` of 2026-12-26 on the pair with the
replica's RT at L 6), the figures below. The row's budget is a ratio of 2.5 or more.

| corner | gneg_ratio, c | gneg_ratio, rc | cdiff_ff, c | cdiff_ff, rc | gdiff_ms, c | gdiff_ms, rc |
|---|---|---|---|---|---|---|
| tt | 4.077 | 3.548 | 1614 | 1739 | -13.24 | -11.52 |
| ss_cold | 4.520 | 3.939 | 1573 | 1716 | -14.67 | -12.79 |
| ff_hot | 3.615 | 3.098 | 1648 | 1758 | -11.74 | -10.06 |

The rc row is met at every corner. The ratio at ss_cold rose from 2.84 (rc) and 3.70 (c) on the
pair with RT at L 11.425: TAIL now sits lower, so the NMOS pair runs at a larger gate drive
there (design notes 28).

The next table takes the same rc netlist with the fixed capacitance's (CF1, CF2) terminals moved
onto their pins by `runs/rc/tie.py` and reruns the run's own run.sp under signoff's .spiceinit
(steps tied_* of `make rc`, extracted rc, 2026-12-26):

| CF terminals on their pins | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (the rc netlist) | 3.548 | 3.939 | 3.098 |
| bodies (well) | 3.618 | 4.001 | 3.174 |
| gates | 3.678 | 4.055 | 3.238 |
| all four | 3.748 | 4.117 | 3.315 |
| the "c" netlist | 4.077 | 4.520 | 3.615 |

The fixed capacitance costs 0.18 to 0.22 of the ratio in the rc netlist, the gate side about two
thirds of it. What stays between "all four" and "c" (0.33 at tt, 0.40 at ss_cold, 0.30 at ff_hot)
is the pair's own resistance. The rc netlist also shows 111 to 143 fF more differential
capacitance than "c". Its cause is the pair's gate resistance (design notes 32): put into the
"c" netlist as a lumped third of each finger's poly (spice/standin.py), it moves the tank's AC
frequency by most of the rc netlist's shift.

The last table puts all four CF terminals on their pins and the geometry's series resistance a
side back in front of them (tie.py --series with geometry.py --series, steps series_*, extracted
rc with the geometry's resistance, 2026-12-26):

| CF paths | tt | ss_cold | ff_hot |
|---|---|---|---|
| geometry, Magic's values | 3.580 | 3.968 | |
| geometry, the kit's values at the corner | 3.534 | 3.867 | 3.145 |
| the rc netlist's own mesh (Magic's values) | 3.548 | 3.939 | 3.098 |

The lumped geometry at Magic's values lands 0.03 above the rc mesh, so it is slightly optimistic,
as before. At the kit's high values the ratio at ss_cold is 3.87, over the 2.5 budget by half.

## Resistance paths in the rc netlist

`python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice` splits the netlist's
resistors by net and solves each net's mesh at DC with its pin grounded. "Each" is a terminal's
resistance to the pin with 1 A into that terminal alone. "Share" is the group's equal-share figure,
the sum of the mesh's inverse over the group divided by N squared, which is the series resistance
that the whole group sees when every terminal takes the same current. The differential share
drives CF1's terminals against CF2's (the tank's current), over two for one side. N times the
share is the same figure for one finger. Figures are from the extracted rc netlist, 2026-12-26:

| path (extracted, rc) | terminals | each, ohm (min / median / max) | share, ohm | N x share, ohm |
|---|---|---|---|---|
| OUTP pin to CF1 gates | 396 | 169.7 / 170.5 / 172.1 | 0.696 | 275.6 |
| OUTN pin to CF2 gates | 396 | 169.7 / 170.7 / 172.5 | 0.810 | 320.8 |
| VSS pin to CF1 well bodies | 396 | 8.65 / 8.73 / 8.85 | 1.000 | 396.0 |
| VSS, CF1 against CF2 well bodies, differential, a side | 396 | | 0.502 | 198.9 |
| VSS, CF1 against CF2 sources (or drains), differential, a side | 396 | 135.5 / 135.7 / 136.3 | 0.426 | 168.8 |
| OUTP pin to the PMOS pair's drains on OUTP (gate OUTN), and the same of its sources | 20, 20 | 44.2 / 44.6 / 44.8 | 4.22 | 84.3 |
| OUTP pin to the NMOS pair's drains on OUTP (gate GP), and the same of its sources | 8, 8 | 21.0 / 21.8 / 21.9 | 5.50 | 44.0 |
| OUTN pin to the PMOS pair gates on OUTN | 40 | 1058 / 1059 / 1060 | 29.0 | 1159 |
| CC2's bottom plate to the NMOS gates on GN | 16 | 999.3 / 1000 / 1001 | 71.0 | 1136 |

Beside the geometry at Magic's values, the gate share is 0.70 ohm (OUTP) and 0.81 ohm (OUTN)
against 0.57 ohm, and the well's differential share 0.50 ohm against 0.60 ohm. In Magic's netlist
each gate's terminal sits at the finger's middle, about 342 ohm from each end in most fingers (half
the poly and that end's contact), so the poly counts as R/4 from the two contacts where the
geometry's distributed figure is R/12. That adds 42 ohm a finger, 0.11 ohm a side (arithmetic),
and brings the geometry to 0.68 ohm, close to OUTP's figure. Why OUTN's gate share is 0.11 ohm
above OUTP's, in a mirrored drawing whose terminals sit at the same distances, has not been traced.

The pair's diffusion terminals are now about 0.75 ohm farther from the pin than on the L 0.5
layout (share 4.22 against 3.47 ohm, each 44.6 against 43.8 ohm at the median). That matches
about 60 um of the 2.40 um trunk above the port at Magic's 0.029 ohm a square (arithmetic). The
pair's own capacitance is tank capacitance too, so if the coil meets the block at the port, this
trunk lies outside the architecture's 0.1 ohm budget in the same way as the far drops of the
fixed capacitance. Its cost has not been separated from the rest, and the rc ratio rose on this
layout as a whole.

The netlist holds 106,105 resistors (42,290 on the L 0.5 layout). 47,601 of them are 1 Mohm or
more (the largest 9.85e14 ohm), 46,903 of them on VSS. None is the only path to a device terminal
(the largest terminal-to-pin figure is 1.06 kohm).

## The start-up bench with the rc pair, and its stand-ins

`signoff sim runs/rc/pewlc_rc.toml startup --corner ss_cold` runs the start-up bench (band 15,
tail code 15) with pewlc_xcp extracted with resistance by signoff itself. With pewlc_bank "rc" as
well, the netlist holds 106,766 resistors, 44,567 of them 1 Mohm or more, and cannot be merged. A
copy of that bench's deck at ss_cold, run by hand with signoff's .spiceinit to 1 ns instead of
260 ns, took 12 min 49 s of one core, its operating point included (2026-12-26, pair and bank at
commit 1d77ab2, on a shared machine), so the whole bench would take about two days a corner. No
`minutes = N` makes that a CI run, and `make rc` leaves it out unless STARTUP_CORNERS names
corners (signoff/pending, rc-startup).

Two stand-ins take its place, both on the merged "c" netlists at the corner's own sheet and
contact values (steps startup_c, standin_* and standin_all_* of `make rc`, about a minute a
corner, 2026-12-26, layouts of this commit):

- standin_*: the fixed capacitance's gate and well resistance a side on its two CF instances
  (tie.py --series), the stand-in of the earlier records;
- standin_all_*: every drawn series resistance, as signoff/pewlc_loss.toml has it (make standin)
  but at the corner's own values: the fixed capacitance, each bank unit's switch path
  (bank_geometry.py), the pair's gate poly (a third of each finger's squares, its neck and one
  poly contact, spice/standin.py), and each tank port behind the trunk's budget of 0.1 ohm.

| corner | final_v, c | CF resistance only | every drawn resistance | settle_ns, c / CF only / every |
|---|---|---|---|---|
| tt, the kit's typical values | 1.3793 V | 1.2666 V (-8.2 %) | 1.1403 V | 27.9 / 31.9 / 34.4 |
| ss_cold, the kit's high values | 1.2298 V | 1.0946 V (-11.0 %) | 0.9256 V | 21.2 / 29.1 / 33.5 |
| ss_cold, Magic's values | 1.2298 V | 1.1487 V (-6.6 %) | 1.0029 V | 21.2 / 26.8 / 31.6 |
| ff_hot, the kit's low values | 1.4240 V | 1.3186 V (-7.4 %) | 1.1971 V | 27.9 / 31.8 / 34.9 |

The architecture's budget, 0.9 V or more with every drawn resistance at every corner, is met
(the CI row fullscale_drawn_r holds the kit's high values at every corner: 1.082 / 0.926 /
1.072 V). The earlier aim for the fixed capacitance alone, within 10 % of "c", is met at tt and
ff_hot and missed at ss_cold with the kit's high values (signoff/pending). What the stand-in
still leaves out of the pair is its diffusion terminals and its trunk above the port (about
0.75 ohm a side on the present layout, see "Resistance paths"), which the rc netlist holds.

The band bench on the same stand-in (every drawn resistance, the corner's own values; the band
rows hold tail code 8):

| corner | band 0 | band 15 | smallest / largest step | drift |
|---|---|---|---|---|
| tt, typical values | 2.6308 GHz | 2.2064 GHz | 20.44 / 36.07 MHz | 0.020 MHz |
| ss_cold, high values | 2.6265 GHz | 2.1588 GHz | 22.13 / 40.12 MHz | 0.073 MHz |
| ss_cold, Magic's values | 2.6270 GHz | 2.1607 GHz | 22.11 / 39.89 MHz | 0.081 MHz |
| ff_hot, low values | 2.6157 GHz | 2.2448 GHz | 18.28 / 31.40 MHz | 0.013 MHz |

Against the "c" band bench of the CI run (2.6408 / 2.6366 / 2.6259 GHz at band 0) the drawn
resistance lowers band 0 by 10 to 11 MHz, mostly through the pair's gate poly, which delays the
pair's gm (design notes 32). Every band row still holds on the stand-in.

The earlier figures, on the pair before its replica's RT was shortened and the DAC's full scale
raised, and on the bank before its switch paths were redrawn: CF resistance only, 1.1412 / 0.8642
(high) / 0.9290 (Magic) / 1.2190 V against "c" 1.2533 / 1.0339 / 1.3175 V.

## pewlc_bank on bank_c

`signoff sim signoff/pewlc_bank.toml bank_c` and the same of runs/rc/pewlc_bank_rc.toml (extracted
c and extracted rc, 2026-12-26). The bank's pull-ups now scale with each bit's units (design note
26), so q_lsb, the LSB on against off, no longer shows the unit's own Q. It rises because the off
state got lossier. The bench therefore also prints q_code15, the bank's Q with every unit on, which
stands against the architecture's budget of 40 or more for the LSB unit, and g_off_us, the bank's
loss at code 0:

| corner | q_code15, c | q_code15, rc | g_off_us, c | g_off_us, rc | q_lsb, c | q_lsb, rc |
|---|---|---|---|---|---|---|
| tt | 41.63 | 17.82 | 222.65 | 215.46 | 94.21 | 22.86 |
| ss_cold | 36.76 | 15.70 | 181.16 | 180.07 | 48.19 | 17.61 |
| ff_hot | 40.11 | 18.88 | 248.90 | 236.62 | 197.47 | 27.94 |

| corner | dc_lsb_ff, c | dc_lsb_ff, rc | c0_ff, c | c0_ff, rc |
|---|---|---|---|---|
| tt | 49.97 | 49.82 | 171.29 | 171.02 |
| ss_cold | 57.58 | 57.34 | 180.29 | 180.07 |
| ff_hot | 43.00 | 42.89 | 161.94 | 161.63 |

The rc extraction puts the on-state Q at 15.7 to 18.9, less than half the "c" figure, much as it
put the LSB unit's Q at 16.2 to 21.4 before the pull-ups changed. The loss at code 0 is within
5 % of the "c" figure, and the capacitances within 0.4 %.

`python3 runs/rc/paths.py build/rc/bank_rc/spec/bank_c/tt/cells.spice` places the bank's
resistance as before (extracted rc). The MIM plate straps are 0.07 to 0.10 ohm from OUTP or OUTN.
The LSB's switch (MSW0, 6 fingers W 4.88) has group shares of 12.8 ohm (a0) and 21.5 ohm (k0),
about 34 ohm in series with its channel, most of it one element of 53 ohm (105 ohm for an end
column) at each diffusion terminal. These two groups hold one of each strip's two finger terminals,
and the whole node's share is in the next section. An earlier reading took this for Magic's lumping
of the diffusion contact, and put the switch wiring at about 7 ohm (arithmetic, 2026-12-25). That
estimate left out the li that carries half of each strip's current to its m1, the m2 bars and the
via2. The drawn geometry gives about 30 ohm for that switch (next section).

## The band bank as drawn

The bank's switch paths were redrawn after the first figures of this section were made (design
notes 31): each bar of bits 1 to 3 now ends in a block of 54 via2 over its plate's contact strip
(5 before), bit 0 in 9 (3 before), and each strip carries its own mcon and m1 from its centre out.
`make rc` on the redrawn bank (2026-12-26) gives a unit's series resistance and Q at 2.45 GHz
(geometry, and the benches on extracted c and rc):

| figure | kit tt | kit ss_cold (high) | kit ff_hot (low) | Magic's values |
|---|---|---|---|---|
| bit 0 / 1 / 2 / 3, ohm a unit | 25.2 / 29.7 / 34.2 / 34.2 | 35.0 / 39.9 / 45.3 / 45.3 | 18.2 / 22.3 / 26.0 / 26.1 | 25.7 / 30.2 / 34.7 / 34.8 |
| code 15, equivalent a unit, ohm (before: 39.85 / 55.39 / 28.81 / 40.49) | 32.99 | 43.89 | 25.04 | 33.54 |
| code 15, the wiring's conductance, uS | 387.1 | 673.0 | 221.3 | 393.5 |
| q_code15, channel and wiring (arithmetic) | 19.5 | 14.5 | 23.4 | 19.3 |
| q_code15, bank_c on the stand-in (the corner's values) | 18.47 | 13.78 | 22.27 | 16.14 (ss_cold) |
| q_code15, bank_c on extracted rc (Magic's values) | 19.73 | 17.38 | 20.75 | |
| q_code15, bank_c on extracted c | 41.63 | 36.76 | 40.11 | |

C(0) rose 0.8 % (bank_c, extracted c: 172.73 fF at tt against 171.29) and dc_lsb_ff moved under
0.2 %. What follows was made on the bank before the redraw (layouts at commit 188833d).

`$PYTHON_EXE runs/rc/bank_geometry.py` reads the bank from build/layout/pewlc_bank.gds (KLayout,
2026-12-26, layouts at commit 188833d):

- Bit k switches 2^k units of two MIM capacitors in series (capm 7.43 um square). Its switch is
  one row of nfet fingers W 4.88 L 0.15 at a pitch of 0.48 um: 6 fingers for bit 0, 12 for bit 1,
  24 for bit 2, and two rows of 24 for bit 3.
- Between the gates lie diffusion strips 0.33 um wide (0.31 at the ends). Each has a column of
  14 contacts, 0.08 um from the channel, under an li stripe 0.17 by 4.92 um. The m1 stripe
  (0.26 by 2.26 um) with its 6 mcon and 6 via1 covers only half of the strip, the upper half on the
  A strips and the lower half on the K strips. So the current of the other half runs up to 2.7 um
  along the li.
- The A strips' via1 land on an m2 bar 2.15 um high that runs over the switch and out to the bit's
  bottom plate. The bars are 28.7 (bit 0, bent under the dummy column), 40.6 (bit 1) and 33.0 um
  (bits 2 and 3) long, and 3 via2 (bit 0) or 5 via2 (the others) drop from each bar onto the
  plate's contact strip. The K bars mirror them.
- A bit's bottom plates are joined in m3. Each unit has 289 via3 on its capm and 9 via4 up to the
  m5 output plate, whose port is the OUTP (or OUTN) label.

The strip is solved as a ladder of diffusion, li and m1 along its length, with every contact
where it is drawn and the channel's current fed in along the width. The bars, the plates and the
output plates are solved as sheets on a grid (0.05 to 0.2 um) between their drawn vias. Each
part's figure is its power-equivalent resistance for the bit's current, with every finger taking
an equal share and every unit an equal share of the plate's current. A unit's figure is the bit's
times its units, which is what a per-unit resistor must be to lose the same power.

Each bit's series resistance, OUTP side and OUTN side together, at the kit's typical values
(geometry, ohm for the bit's current):

| bit | strips | m2 bars | via2 | plates, MIM contacts, output plate | the bit | a unit |
|---|---|---|---|---|---|---|
| 0 (1 unit) | 21.97 | 4.54 | 2.27 | 0.28 | 29.07 | 29.07 |
| 1 (2 units) | 11.47 | 4.26 | 1.36 | 0.21 | 17.31 | 34.62 |
| 2 (4 units) | 5.85 | 2.93 | 1.36 | 0.25 | 10.40 | 41.59 |
| 3 (8 units) | 2.93 | 1.47 | 0.68 | 0.13 | 5.20 | 41.63 |

One strip fed from both sides is 35.9 ohm at tt. The li run to the m1 half takes 19.3 ohm of it
(the strip falls to 16.5 ohm with the li at zero ohm), the contacts 13.6 ohm, and the mcon, via1
and the diffusion beside the channel the rest. The strips are 56 to 76 % of each bit's figure, the
m2 bars 16 to 28 %, and the via2 8 to 13 %. Bits 2 and 3 are the worst a unit, because four
units share one bar and five via2.

A unit's series resistance at each set of values, beside the rc netlist's own mesh (`--mesh`: the
equal share of every switch terminal on the node from its MIM bottom plate, plus the output
plate from the port, on the bank_rc run at tt). The last row is the single figure that gives the
bank at code 15 the same loss when each bit of n units holds it over n (the sum of n squared times
the bit's figure, over 15). Figures are ohm (geometry, and extracted rc for the mesh):

| a unit | kit tt | kit ss_cold (high) | kit ff_hot (low) | Magic's values | rc mesh (Magic's values) |
|---|---|---|---|---|---|
| bit 0 | 29.07 | 40.83 | 20.76 | 29.68 | 27.51 |
| bit 1 | 34.62 | 47.68 | 25.29 | 35.26 | 30.95 |
| bit 2 | 41.59 | 57.86 | 30.05 | 42.24 | 37.29 |
| bit 3 | 41.63 | 57.91 | 30.08 | 42.28 | 36.46 |
| code 15, equivalent a unit | 39.85 | 55.39 | 28.81 | 40.49 | 35.35 |

The rc figure is the layout's, not the tool's. At the same sheet and contact values, Magic's mesh
is 7 to 14 % under the distributed geometry, because it places each finger's terminal at one
point of its strip, so it is the optimistic figure. Its code-15 equivalent (35.35 ohm a unit) is
the 35.4 ohm a unit that the reviewer's check fitted to bank_c's rc figure at ss_cold. But the
rc netlist holds Magic's nominal values at every corner, and at ss_cold the kit's high values
(n+ contact 296 ohm against Magic's 185, li 14.0 ohm a square against 12.8, via1 11.9 ohm
against 4.5) raise the drawn figure to 55.4 ohm a unit.

The bank's Q at 2.45 GHz with every unit on, q_code15 (bench is bank_c; "stand-in" is bank_c on
the merged "c" netlist with the geometry's resistance put in by spice/standin.py, steps
bank_standin_* of `make rc`; 2026-12-26):

| q_code15 | tt | ss_cold | ff_hot |
|---|---|---|---|
| bench, extracted c | 41.63 | 36.76 | 40.11 |
| bench, extracted rc (Magic's values) | 17.82 | 15.70 | 18.88 |
| stand-in, the kit's values at the corner | 16.57 | 11.86 | 20.88 |
| stand-in, Magic's values | | 14.47 | |
| geometry alone (the wiring's Q, arithmetic) | 30.3 | 18.9 | 48.8 |

The channel and the rest of the "c" netlist lose as much as 29.0, 28.5 and 35.1 ohm a unit would
at tt, ss_cold and ff_hot (from the "c" bench, arithmetic). At tt the wiring loses a little more
than the channel, and at ss_cold with the kit's high values about twice as much. There the bank's
Q is 11.9, well under the 15.7 that the rc extraction gives.

The start-up stand-in takes the unit's figure from `$PYTHON_EXE runs/rc/bank_geometry.py
--series high` (55.3922 ohm on this layout, one number on stdout; typical, low and magic give the
other sets). spice/standin.py bank puts unit / (2 n) ohm between each bit's plate node (ak, kk)
and its switch's terminal on that node, for a bit of n units. That is the series resistance of
the unit's path from OUTP to OUTN with the switch's channel left out (the model keeps the channel).
`--series-bits high` prints each bit's own figure on the OUTP and OUTN sides (lines BIT UNITS A K)
for a stand-in that keeps the bits apart.

## The tank's loss, whole

benches/tank_ac.sp holds the macro (spice/pewlc.spice with the fixture: pair, tail DAC at code 15
through its own inputs and IBIAS 50 uA, bank, detector and comparator as the load) and the coil
model between OUTP and OUTN behind a current probe. It finds the operating point at band 15 and
at band 0, drives 1 A of differential AC current into OUTP, sweeps 1.9 to 3.0 GHz in 50 MHz steps,
and reads the tank at the frequency where the imaginary part of the differential admittance
crosses zero. The core's admittance is the tank's less the coil's current over the voltage. It
prints f_b15_ghz and f_b0_ghz, the core's conductance g_core_*_ms (negative with the pair's gm),
the coil's g_coil_*_ms, the whole tank's g_tank_*_ms, the core's capacitance c_core_*_ff, and the
common mode and supply current.

`signoff sim runs/rc/pewlc_tank_c.toml tank_ac` takes 10 s for the three corners. The same of
runs/rc/pewlc_tank_rc.toml (pewlc_xcp and pewlc_bank both "rc", pewlc_dac merged "c") took 1428 s
of wall time for the three corners in parallel (`-j 3`, the extraction included, step tank_rc of
`make rc`, on a shared machine). The stand-in runs the "c" netlists with every drawn series
resistance at the kit's values of the corner: the fixed capacitance's, the bank's and the pair's
gate poly (spice/standin.py, the trunks left out; steps tank_standin_* of `make rc`). Figures are
c / stand-in / rc (`make rc`, 2026-12-26, layouts of this commit; extracted c, c with the drawn
resistance, and extracted rc):

| corner, band | f GHz | core C, fF (c / rc) | g_core, mS | g_tank, mS |
|---|---|---|---|---|
| tt, band 15 | 2.2144 / 2.1816 / 2.1600 | 2552 / 2681 | -13.19 / -11.98 / -11.50 | -9.26 / -7.94 / -7.37 |
| ss_cold, band 15 | 2.1787 / 2.1378 / 2.1200 | 2635 / 2782 | -14.28 / -12.71 / -12.31 | -10.22 / -8.50 / -8.03 |
| ff_hot, band 15 | 2.2499 / 2.2251 / 2.2000 | 2473 / 2585 | -11.63 / -10.73 / -10.01 | -7.82 / -6.83 / -6.02 |
| tt, band 0 | 2.6379 / 2.5828 / 2.5490 | 1805 / 1932 | -13.23 / -12.01 / -11.40 | -10.45 / -9.11 / -8.42 |
| ss_cold, band 0 | 2.6609 / 2.5870 / 2.5570 | 1774 / 1919 | -14.43 / -12.92 / -12.32 | -11.70 / -10.03 / -9.37 |
| ff_hot, band 0 | 2.6196 / 2.5800 / 2.5430 | 1830 / 1941 | -11.63 / -10.68 / -9.86 | -8.81 / -7.78 / -6.87 |

The pair's gm hides the passive loss, and EN low does not uncover it. With every tail bit off the
coil still joins the outputs, so the PMOS pair stays on as a diode from VDD: at tt ("c", on the
pair of commit 62b84e6) the outputs sat at 1.244 V and the supply still carried 0.145 mA, so that
case is neither passive nor at the running common mode, and the bench leaves it out. The loss is
therefore stated as each netlist's core conductance less the "c" figure at the same bias.

`$PYTHON_EXE runs/rc/bank_geometry.py --tank build/rc/tank_c build/rc/tank_rc` (step tank_sum)
adds the loss up at the bench's frequency. The coil is the bench's own (wL)^2/Rs, taken as
Rs/((wL)^2 + Rs^2). The fixed capacitance is (wC)^2 R / 2 with runs/rc/geometry.py's side
resistance and its finger's 5.26 fF. The bank's wiring is this file's geometry, and the bank's
channel is the "c" bench's own loss (its q_code15 at band 15, scaled by f squared, and its
g_off_us at band 0). All are at the kit's values of the corner. Figures are mS (geometry, bench):

| corner, band | coil | fixed C | bank wiring | bank channel, "c" | fixed C and bank wiring | stand-in less c | rc less c |
|---|---|---|---|---|---|---|---|
| tt, band 15 | 3.930 | 0.632 | 0.316 | 0.278 | 0.949 | 1.202 | 1.686 |
| ss_cold, band 15 | 4.058 | 0.799 | 0.532 | 0.346 | 1.331 | 1.570 | 1.968 |
| ff_hot, band 15 | 3.808 | 0.478 | 0.187 | 0.261 | 0.665 | 0.903 | 1.623 |
| tt, band 0 | 2.779 | 0.898 | 0 | 0.222 | 0.898 | 1.226 | 1.834 |
| ss_cold, band 0 | 2.732 | 1.192 | 0 | 0.181 | 1.192 | 1.513 | 2.113 |
| ff_hot, band 0 | 2.818 | 0.648 | 0 | 0.250 | 0.648 | 0.950 | 1.776 |

- Added up at band 15 and ss_cold, the kit's high values: the coil's 4.06 mS, the fixed
  capacitance 0.80 mS, the bank's wiring 0.53 mS (0.67 before the redraw) and its channel
  0.35 mS; the stand-in, which also holds the pair's gate poly, loses 1.57 mS more than "c".
- The stand-in's loss over "c" now exceeds the fixed capacitance's and the bank's by 0.24 to
  0.33 mS: that is the pair's gate poly, the third of each finger that spice/standin.py puts in.
- The rc netlist, at Magic's nominal values, still loses 0.4 to 0.8 mS more than the stand-in.
  What the stand-in leaves out is the pair's diffusion terminals and its trunk above the port
  (about 0.75 ohm a side, "Resistance paths"), which the top cell's trunks are to replace.
- Frequency: the rc netlist puts band 0 77 to 104 MHz under "c" at tail code 15 and the stand-in
  with the gate poly 40 to 74 MHz under it, so most of the rc netlist's extra capacitance is the
  gate poly's delay of the pair's gm (design notes 32). At tail code 8, where the band rows are
  taken, the stand-in's band bench lowers band 0 by 10 to 11 MHz only (section "The start-up bench
  with the rc pair, and its stand-ins"). The rc band bench itself cannot run (the transient's rate
  above).

## Before: the earlier fixed capacitances

The first layout (commit 2968a19) drew each side as one generated pfet array of 8 rows of 16
fingers (W 4.5 L 0.5) in one n-well, with the ring's m1 and vias on its outer side only, so each
row's well was fed from one end across 16 fingers. Its gate spine reached the m5 trunk through two
single-cut stacks. The well could not deliver the accumulation charge within a cycle, so the
capacitance itself collapsed. The next layout (commit 74fb1fe) drew 288 one-finger pfets a side
(W 1.85 L 0.5, 16 columns of 18) with taps on both sides of every finger, as today, but with the
ports at the top of the pair, 64 um of 2.40 um trunk above the nearest plate, and one cut a via in
each trunk drop. The same records then gave (2026-12-25):

| figure | first layout (2968a19) | L 0.5 layout (74fb1fe) | source |
|---|---|---|---|
| gneg_ratio, rc, at tt / ss_cold / ff_hot | 2.12 / 1.51 / 1.71 | 3.17 / 2.55 / 2.75 | extracted rc, xcp_gm |
| gneg_ratio, c, at tt / ss_cold / ff_hot | 3.99 / 3.68 / 3.57 | 4.01 / 3.69 / 3.59 | extracted c, xcp_gm |
| cdiff_ff at tt, c / rc | 1613 / 865 | 1616 / 1736 | extracted c and rc, xcp_gm |
| one row's C at 2.45 GHz against 10 MHz, the kit's values, tt | 27 % | 97.9 % or more | bench |
| Q of a side, the kit's values, at tt / ss_cold / ff_hot | well alone 0.16 at tt (0.28 at Magic's values) | 9.8 / 7.4 / 13.6 | geometry |
| start-up final_v, band 15, tail 15 | 1.238 V c, 0.527 V rc pair, at tt | 1.03 V c, 0.79 V stand-in at Magic's values, 0.68 V stand-in at the kit's high values, at ss_cold | extracted c and rc, startup; geometry stand-in |

The tied reruns of the first layout's time were made without signoff's .spiceinit.
