# Resistance records of the drawn pair and bank

These records show where the tank's loss sits in the drawn pewlc_xcp and pewlc_bank, as signoff's
resistance extraction (parasitics "rc") sees it and as the drawn geometry gives it. The fixed
capacitance of pewlc_xcp is 396 one-finger pfets a side (W 1.85 L 0.35), each between two n-tap
ring sides, and the OUTP and OUTN ports sit on the m5 trunks at the top of the fixed capacitance.
The figures below were made on 2026-12-26 from the layouts at commit ae5262c, by
`make rc STARTUP_CORNERS=none JOBS=6`, except where a section names another command.

`make rc` reruns every one of them into build/rc, and build/rc/status.txt says how each step ended
(a step that printed no figure fails the target, while an rc row that is missed is a figure, not a
failure). With `STARTUP_CORNERS=none` the steps of that run took 968 s in all, most of it in
xcp_rc and the tied reruns, whose rc netlist now holds 106,105 resistors. If STARTUP_CORNERS names
corners (ss_cold unless set), `make rc` also runs the start-up bench on the rc pair, which on the
L 0.5 layout ran at ss_cold until signoff's 30-minute time-out and gave no figure (see below).

Sources: "extracted, c" is signoff's capacitance-only extraction, "extracted, rc" its resistance
extraction (Magic's extresist, the tech file's extract style ngspice), "geometry" is arithmetic on
the dimensions that runs/rc/geometry.py reads from build/layout/pewlc_xcp.gds with the kit's sheet
and contact values (libs.tech/combined/rescap, the corner's file) or Magic's (sky130A.tech), and
"bench" is benches/cf_group.sp.

## Files

| file | what |
|---|---|
| pewlc_xcp_rc.toml, pewlc_bank_rc.toml | copies of signoff/pewlc_xcp.toml and pewlc_bank.toml with parasitics "rc" (the bank's layout fault left out) |
| pewlc_rc.toml | a copy of signoff/pewlc.toml whose pewlc_xcp has parasitics "rc" and no merged netlist, for the start-up bench |
| paths.py | the resistance from each net's pin to every device terminal on it in an rc netlist, and the differential share of two groups that differ only by their gate's net |
| tie.py | a copy of an rc (or merged) netlist with chosen terminals of one device size moved onto their pins, optionally behind a series resistor a side (--series), merged into one instance a side (--merge), or with the near-open resistors clamped (--clamp) |
| geometry.py | the fixed capacitance's dimensions from the GDS, its gate and well resistance and Q (run it with $PYTHON_EXE, which has KLayout's module); --series prints a side's gate and well resistance for tie.py, --params the dimensions for the bench, --finger-ff the finger's capacitance that the Q figures use |
| cf_group.sh | runs benches/cf_group.sp at one corner with the kit's models in signoff's order and the dimensions from geometry.py |
| record.sh | everything above, into one folder (`make rc`; JOBS and STARTUP_CORNERS choose the workers and the start-up corners) |

To run one part alone (geometry.py needs build/layout/pewlc_xcp.gds, from `make layout`):

    signoff sim runs/rc/pewlc_xcp_rc.toml xcp_gm --corner tt,ss_cold,ff_hot --out build/rc/xcp_rc -j 2
    python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice
    $PYTHON_EXE runs/rc/geometry.py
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
ss_cold and ff_hot (extracted c and extracted rc, 2026-12-26), the figures below. The row's budget
is a ratio of 2.5 or more.

| corner | gneg_ratio, c | gneg_ratio, rc | cdiff_ff, c | cdiff_ff, rc | gdiff_ms, c | gdiff_ms, rc |
|---|---|---|---|---|---|---|
| tt | 4.017 | 3.485 | 1614.5 | 1738.3 | -13.04 | -11.32 |
| ss_cold | 3.697 | 2.841 | 1590.8 | 1727.8 | -12.00 | -9.22 |
| ff_hot | 3.599 | 3.082 | 1648.3 | 1757.7 | -11.69 | -10.01 |

The rc row is met at every corner, with 13.6 % to spare at ss_cold.

The next table takes the same rc netlist with the fixed capacitance's (CF1, CF2) terminals moved
onto their pins by `runs/rc/tie.py` and reruns the run's own run.sp under signoff's .spiceinit
(steps tied_* of `make rc`, extracted rc, 2026-12-26). "Gates" puts them on the pin, which now
removes little trunk, because the pin sits at the top of the array:

| CF terminals on their pins | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (the rc netlist) | 3.485 | 2.841 | 3.082 |
| bodies (well) | 3.555 | 2.903 | 3.158 |
| gates | 3.614 | 2.957 | 3.223 |
| all four | 3.684 | 3.019 | 3.299 |
| the "c" netlist | 4.017 | 3.697 | 3.599 |

The fixed capacitance costs 0.18 to 0.22 of the ratio in the rc netlist, against 0.45 to 0.53 on
the L 0.5 layout, and the gate side takes about two thirds of it. What stays between "all four"
and "c" (0.33 at tt, 0.68 at ss_cold, 0.30 at ff_hot) is the pair's own resistance, as before.
The rc netlist also shows 111 to 139 fF more differential capacitance than "c" with every CF
terminal on its pin, and the wiring capacitors of the two netlists are the same. That difference
has not been traced. A likely cause, not simulated, is the pair's gate resistance (about 1 kohm a
finger in Magic's netlist), which delays the pair's gm and makes part of its admittance look like
capacitance.

The last table puts all four CF terminals on their pins and the geometry's series resistance a
side back in front of them (tie.py --series with geometry.py --series, steps series_*, extracted
rc with the geometry's resistance, 2026-12-26):

| CF paths | tt | ss_cold | ff_hot |
|---|---|---|---|
| geometry, Magic's values | 3.516 | 2.870 | |
| geometry, the kit's values at the corner | 3.470 | 2.769 | 3.129 |
| the rc netlist's own mesh (Magic's values) | 3.485 | 2.841 | 3.082 |

The lumped geometry at Magic's values lands 0.03 above the rc mesh, so it is slightly optimistic,
as before (0.08 on the L 0.5 layout). At the kit's high values the ratio at ss_cold is 2.77, which
meets the 2.5 budget with 11 % to spare. The rc row therefore no longer rests on the extraction's
nominal well (Magic's 950 ohm a square against the kit's 1700, and 2022 at res high), as it did on
the L 0.5 layout, where the same run gave 2.42.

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

## The start-up bench with the rc pair

`signoff sim runs/rc/pewlc_rc.toml startup --corner ss_cold` runs the start-up bench (band 15,
tail code 15) with pewlc_xcp extracted with resistance by signoff itself, and pewlc_dac and
pewlc_bank merged as signoff/pewlc.toml has them. The requirement is a full-scale swing
(final_v) within 10 % of the "c" figure.

This bench was not rerun on the present layout. On the L 0.5 layout (74fb1fe) ngspice was still
running at ss_cold when signoff stopped it after 30 minutes (1828 s wall, 2026-12-25), against
50 s for the same bench with the merged "c" pair. The rc netlist cannot be merged, and its
resistors form a dense mesh whose matrix takes most of the time. Two attempts to shorten it on
that layout also ran into the 30-minute time-out at ss_cold (tie.py --merge with the CF fingers
tied and merged into two instances, and the same with the geometry's series resistance at the
kit's high values and the near-open resistors clamped at 1 Mohm, tie.py --merge --series
--clamp). The present rc netlist holds two and a half times as many resistors, so the bench
would be slower still.

The geometry stand-in takes its place. It is the merged "c" netlist with the geometry's series
resistance a side on its two CF instances (tie.py --series on build/merged/pewlc_xcp.spice, and a
copy of pewlc_rc.toml that names it). The steps startup_c and standin_* of `make rc` run the "c"
bench and the stand-in in about 50 s a corner (extracted c, and extracted c with the geometry's
resistance, 2026-12-26):

| corner | final_v, c | final_v, c with the CF's geometry resistance | change | settle_ns, c / stand-in |
|---|---|---|---|---|
| tt, the kit's typical values | 1.2533 V | 1.1412 V | -8.9 % | 25.5 / 26.8 |
| ss_cold, Magic's values | 1.0339 V | 0.9290 V | -10.1 % | 38.9 / 50.9 |
| ss_cold, the kit's high values | 1.0339 V | 0.8642 V | -16.4 % | 38.9 / 58.7 |
| ff_hot, the kit's low values | 1.3175 V | 1.2190 V | -7.5 % | 24.7 / 25.1 |

The requirement (within 10 % of "c") is met at tt and ff_hot and missed at ss_cold, narrowly at
Magic's values and by 16 % at the kit's high values. Every swing stays above the 0.8 V that
calibration needs, but at ss_cold with the kit's high values it falls under the architecture's
0.90 V budget for the full-scale swing at band 15. This stand-in leaves out the pair's own
resistance, which the rc netlist holds (it costs the xcp_gm ratio another 0.68 at ss_cold), so
the rc pair would swing less again.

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
column) at each diffusion terminal. A column of 14 n+ contacts at 182 ohm each gives about 13 ohm,
so this looks like Magic's lumping of the diffusion contact rather than the layout. By the
geometry the switch wiring adds about 7 ohm (arithmetic, 2026-12-25, on the same switch).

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
