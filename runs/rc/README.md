# Resistance records of the drawn pair and bank

These records show where the tank's loss sits in the drawn pewlc_xcp and pewlc_bank, as signoff's
resistance extraction (parasitics "rc") sees it and as the drawn geometry gives it. The fixed
capacitance of pewlc_xcp is the redrawn one (288 one-finger pfets a side, each in its own tap
ring). The figures below were made on 2026-12-25 from the layouts at commit 74fb1fe. `make rc`
reruns every one of them into build/rc, and build/rc/status.txt says how each step ended (a step
that printed no figure fails the target; an rc row that is missed is a figure, not a failure).
Without the start-up bench on the rc pair (`STARTUP_CORNERS=none`) the target takes about 10
minutes on one core (573 s with JOBS=1). With it, each corner runs until signoff's 30-minute time-out and gives no
figure (see below).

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
| geometry.py | the fixed capacitance's dimensions from the GDS, its gate and well resistance and Q (run it with $PYTHON_EXE, which has KLayout's module); --series prints a side's gate and well resistance for tie.py, --params the dimensions for the bench |
| cf_group.sh | runs benches/cf_group.sp at one corner with the kit's models in signoff's order and the dimensions from geometry.py |
| record.sh | everything above, into one folder (`make rc`; JOBS and STARTUP_CORNERS choose the workers and the start-up corners) |

To run one part alone:

    signoff sim runs/rc/pewlc_xcp_rc.toml xcp_gm --corner tt,ss_cold,ff_hot --out build/rc/xcp_rc -j 2
    python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice
    $PYTHON_EXE runs/rc/geometry.py
    runs/rc/cf_group.sh tt build/rc/cf_group/tt
    signoff sim runs/rc/pewlc_rc.toml startup --corner ss_cold --out build/rc/startup_rc

The rc netlist is extracted once with Magic's nominal values and simulated at every corner, so its
wiring resistors do not follow the corner's res = "high" or "low". Every device's own model does.

Note that signoff runs ngspice with a .spiceinit of its own, which sets `ngbehavior=hsa` for the
kit. A deck rerun by hand without it gives other figures: the rc netlist's xcp_gm at ss_cold gives
a ratio of 3.14 without it against 2.55 with it. The reruns in record.sh (the tied netlists) take
signoff's .spiceinit from the run's spice folder, and cf_group.sh writes the same settings beside
its deck.

## The fixed capacitance as drawn

`$PYTHON_EXE runs/rc/geometry.py` reads the dimensions from the GDS (KLayout):

- Each side has 16 columns of 18 fingers, W 1.85 L 0.5, at a row pitch of 3.03 um and a column
  pitch of 1.93 um. Every finger sits between two n-tap ring sides (0.17 um wide, 8.9 contacts a
  row a side), 0.34 um from the p+ source and drain, which are 0.29 um wide. The well current
  crosses 0.63 um of n-well on each side, the last 0.29 um of it under the p+, and spreads under
  the 0.5 um channel.
- Each gate has one poly contact and one mcon at each end, 0.235 um of poly from the channel. The
  pads of two neighbouring rows meet on m1 in each column, with one via1 onto an m2 plate (0.77 um
  high) across the half. The m5 trunk drops onto each of the 19 plates at x = -13.76 through one
  via2, one via3 and one via4.
- The m5 trunk (2.40 um wide) runs from the OUTP label at y = 4.24 down to the drops at y = -59.71
  to -113.71, so the nearest plate is 64 um of trunk from the pin.
- Each row's VSS strap (m2, 1.0 um high) has two via1 onto every ring side and onto every source
  and drain stripe.

The finger's C is 7.53 fF (the bench's ideal row at tt, 0.9 V, over 16), 8627 ohm at 2.45 GHz,
and 2.17 pF a side. Each path is lumped as a ladder: poly contacted at both ends gives R/12, the
well under the channel fed from both sides gives R/12, and the shared paths (plates, trunk,
straps) give their power-equivalent share. The well is charged with the whole C, so its figures
are an upper bound on its share of the loss. Under the p+ the well is pinched, so the sheet value
makes the access a lower bound. Figures are ohm and Q at 2.45 GHz:

| figure (geometry) | kit tt | kit ss_cold (high) | kit ff_hot (low) | Magic's values |
|---|---|---|---|---|
| finger: gate (poly R/12 14.9 ohm, ends in parallel, the column's via1) | 108 / 79.9 | 157 / 54.9 | 59.3 / 146 | 111 / 77.5 |
| finger: well access, one side | 579 | 689 | 469 | 324 |
| finger: well (both sides, taps, under the channel) | 351 / 24.6 | 429 / 20.1 | 279 / 31.0 | 206 / 41.8 |
| finger: gate and well | 459 / 18.8 | 586 / 14.7 | 338 / 25.5 | 318 / 27.2 |
| side: m5 trunk from the pin to the drops | 0.972 / 30.8 | 1.146 / 26.1 | 0.798 / 37.5 | 0.989 / 30.3 |
| side: gate feed (plates, stacks, trunk) | 1.384 / 21.6 | 1.928 / 15.5 | 0.974 / 30.8 | 1.402 / 21.4 |
| side: VSS straps | 0.072 / 418 | 0.080 / 376 | 0.064 / 471 | 0.072 / 418 |
| side: gate, fingers and feed | 1.759 / 17.0 | 2.474 / 12.1 | 1.179 / 25.4 | 1.788 / 16.8 |
| side: well, fingers and straps | 1.289 / 23.2 | 1.569 / 19.1 | 1.031 / 29.0 | 0.788 / 38.0 |
| side: gate and well | 3.048 / 9.83 | 4.043 / 7.41 | 2.211 / 13.6 | 2.576 / 11.6 |
| side: gate and well, without the trunk | 2.076 / 14.4 | 2.897 / 10.3 | 1.413 / 21.2 | 1.587 / 18.9 |

Three things set the whole side's Q. The well is the largest part a finger: its access is 0.34
square of n-well on each side, 290 ohm at tt with the two sides in parallel. The gate's two single poly contacts
(145 ohm each at tt) make most of the finger's gate figure. The m5 trunk, 1 ohm a side, is a third
of the side's series resistance. If the coil meets the block at the OUTP label, that is ten times
the architecture's budget of 0.1 ohm from a coil terminal to the farthest tank capacitance. Since the taps lie along the channel's length, the
well's RC does not depend on W. It scales with L and with the tap-to-channel distance.

## One row on the bench (benches/cf_group.sp)

`runs/rc/cf_group.sh CORNER build/rc/cf_group/CORNER` writes the corner's model lines (as signoff's
header has them) and geometry.py's dimensions (cf_geometry.param) before the deck, and runs
ngspice. signoff does not run this deck itself, because it refuses a bench that instantiates none
of its cells. One row is 16 fingers as one instance with m, and each of its paths carries the
kit's sheet and contact values at the corner. The cases add one path at a time:

- ideal: every path shorted, the model alone;
- gate: the fingers' gate paths, the row's plate and its stack;
- well: and the well, taps, source and drain contacts and the strap at the kit's values;
- magic: the same with the well at Magic's 950 ohm a square and 185 ohm a tap contact;
- feed: the well case and the row's share of the m5 trunk from the pin (18 rows).

Figures are the row's C in fF at 2.45 GHz / Q:

| corner, gate bias | ideal | gate | well | magic | feed |
|---|---|---|---|---|---|
| tt, 0.5 V | 108.9 / 409 | 108.9 / 37.6 | 108.5 / 16.0 | 108.7 / 20.5 | 108.0 / 10.9 |
| tt, 0.9 V | 120.6 / 367 | 120.4 / 34.0 | 119.9 / 14.3 | 120.2 / 18.5 | 119.2 / 9.79 |
| tt, 1.3 V | 126.6 / 348 | 126.5 / 32.4 | 125.8 / 13.6 | 126.2 / 17.6 | 125.1 / 9.31 |
| ss_cold, 0.5 V | 113.7 / 390 | 113.5 / 22.2 | 112.7 / 11.0 | 113.1 / 14.5 | 111.8 / 7.86 |
| ss_cold, 0.9 V | 122.9 / 359 | 122.6 / 20.5 | 121.6 / 10.1 | 122.2 / 13.4 | 120.5 / 7.25 |
| ss_cold, 1.3 V | 127.7 / 345 | 127.3 / 19.7 | 126.2 / 9.73 | 126.9 / 12.9 | 125.0 / 6.98 |
| ff_hot, 0.5 V | 98.3 / 457 | 98.3 / 78.7 | 98.1 / 26.0 | 98.2 / 31.1 | 97.9 / 16.6 |
| ff_hot, 0.9 V | 118.0 / 376 | 118.0 / 65.3 | 117.7 / 21.4 | 117.8 / 25.6 | 117.4 / 13.7 |
| ff_hot, 1.3 V | 125.4 / 352 | 125.3 / 61.5 | 125.0 / 20.1 | 125.1 / 24.0 | 124.6 / 12.9 |

The capacitance now holds at 2.45 GHz (within 2.1 % of its 10 MHz value in every case), where the
first layout kept 27 % of it. The loss is a plain series resistance, and the bench agrees with the
geometry (feed case at tt, 0.9 V: Q 9.79 against 9.83).

## pewlc_xcp on xcp_gm

`signoff sim signoff/pewlc_xcp.toml xcp_gm` and the same of runs/rc/pewlc_xcp_rc.toml, at tt,
ss_cold and ff_hot (the row's budget is a ratio of 2.5 or more):

| corner | gneg_ratio, c | gneg_ratio, rc | cdiff_ff, c | cdiff_ff, rc | gdiff_ms, c | gdiff_ms, rc |
|---|---|---|---|---|---|---|
| tt | 4.013 | 3.165 | 1616.2 | 1736.0 | -13.03 | -10.28 |
| ss_cold | 3.692 | 2.549 | 1596.0 | 1727.5 | -11.99 | -8.27 |
| ff_hot | 3.594 | 2.751 | 1646.5 | 1751.8 | -11.67 | -8.93 |

The rc row is met at every corner, with 1.9 % to spare at ss_cold.

The same rc netlist with the fixed capacitance's (CF1, CF2) terminals moved onto their pins
(`runs/rc/tie.py`, then the run's own run.sp under signoff's .spiceinit; steps tied_* of
`make rc`). "Gates" puts them on the pin, so it also removes the trunk:

| CF terminals on their pins | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (the rc netlist) | 3.165 | 2.549 | 2.751 |
| bodies (well) | 3.269 | 2.643 | 2.864 |
| gates | 3.554 | 2.906 | 3.166 |
| all four | 3.660 | 3.001 | 3.280 |
| the "c" netlist | 4.013 | 3.692 | 3.594 |

The fixed capacitance costs 0.45 to 0.53 of the ratio in the rc netlist, and the gate side
(with the trunk) takes most of it. What stays between "all four" and "c" (0.35 at tt, 0.69 at
ss_cold) is the pair's own resistance. The rc netlist also shows about 120 fF more differential
capacitance than "c" with every CF terminal on its pin, and the wiring capacitors of the two
netlists are the same. That difference has not been traced. A likely cause, not simulated, is the
pair's gate resistance (about 1 kohm a finger in Magic's netlist), which delays the pair's gm and
makes part of its admittance look like capacitance.

The same netlist with all four CF terminals on their pins and the geometry's series resistance a
side put back (tie.py --series with geometry.py --series; steps series_*):

| CF paths | tt | ss_cold | ff_hot |
|---|---|---|---|
| geometry, Magic's values | 3.244 | 2.626 | |
| geometry, the kit's values at the corner | 3.174 | 2.421 | 2.899 |
| the rc netlist's own mesh (Magic's values) | 3.165 | 2.549 | 2.751 |

The lumped geometry at Magic's values lands 0.08 above the rc mesh, so it is slightly optimistic.
At the kit's high values the ratio at ss_cold is 2.42, under the 2.5 budget. The rc row passes only
because the extraction takes Magic's nominal well (950 ohm a square against the kit's 1700, 2022
at res high) and nominal contacts at every corner.

## Resistance paths in the rc netlist

`python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice` splits the netlist's
resistors by net and solves each net's mesh at DC with its pin grounded. "Each" is a terminal's
resistance to the pin with 1 A into that terminal alone. "Share" is the group's equal-share figure,
the sum of the mesh's inverse over the group divided by N squared, which is the series resistance
that the whole group sees when every terminal takes the same current. The differential share
drives CF1's terminals against CF2's (the tank's current), over two for one side. N times the
share is the same figure for one finger.

| path (extracted, rc) | terminals | each, ohm (min / median / max) | share, ohm | N x share, ohm |
|---|---|---|---|---|
| OUTP pin to CF1 gates | 288 | 146.8 / 147.7 / 149.1 | 1.908 | 549.5 |
| VSS pin to CF1 well bodies | 288 | 9.22 / 9.28 / 9.38 | 1.173 | 337.8 |
| VSS, CF1 against CF2 well bodies, differential, a side | 288 | | 0.679 | 195.6 |
| VSS, CF1 against CF2 sources (or drains), differential, a side | 288 | 137.7 / 138.0 / 138.4 | 0.543 | 156.4 |
| OUTP pin to the PMOS pair's diffusion terminals on OUTP (gate OUTN) | 20 + 20 | 43.4 / 43.8 / 44.0 | 3.47 | 69.4 |
| OUTP pin to the NMOS pair's diffusion terminals on OUTP (gate GP) | 8 + 8 | 20.9 / 21.6 / 21.8 | 5.39 | 43.1 |
| OUTN pin to the PMOS pair gates on OUTN | 40 | 1058 / 1058 / 1059 | 28.3 | 1132 |
| CC2's bottom plate to the NMOS gates on GN | 16 | 999.3 / 1000 / 1001 | 71.0 | 1136 |

Beside the geometry at Magic's values: the gate share (1.91 ohm) against 1.79 ohm, and the well's
differential share (0.68 ohm) against 0.79 ohm. Magic's netlist and the geometry agree within
15 %, so the loss that the rc netlist shows is what the drawing makes at Magic's sheet values.

The netlist holds 42,290 resistors. 15,032 of them are 1 Mohm or more (the largest 9.0e14 ohm),
14,561 of them on VSS. None is the only path to a device terminal (the largest terminal-to-pin
figure is 1.06 kohm).

## The start-up bench with the rc pair

`signoff sim runs/rc/pewlc_rc.toml startup --corner ss_cold` runs the start-up bench (band 15,
tail code 15) with pewlc_xcp extracted with resistance by signoff itself, and pewlc_dac and
pewlc_bank merged as signoff/pewlc.toml has them. The requirement is a full-scale swing
(final_v) within 10 % of the "c" figure.

This bench gives no figure. At ss_cold, ngspice was still running when signoff stopped it after
30 minutes (1828 s wall, 2026-12-25), against 50 s for the same bench with the merged "c" pair.
The rc netlist cannot be merged, and its resistors form a dense mesh (42,290 resistors over 3,489
nodes, up to 145 resistors at one node), whose matrix takes most of the time. Two attempts to
shorten it, each in a copy of pewlc_rc.toml that names the reduced netlist, also ran into the
30-minute time-out at ss_cold: the rc netlist with the 576 CF fingers tied and merged into two
instances (tie.py --merge), and the same with the geometry's series resistance at the kit's high
values and the near-open resistors clamped at 1 Mohm (tie.py --merge --series --clamp). The
pair's own mesh is enough to make the bench this slow.

As a faster stand-in, the merged "c" netlist with the geometry's series resistance a side on its
two CF instances (tie.py --series on build/merged/pewlc_xcp.spice, and a copy of pewlc_rc.toml
that names it; steps standin_* of `make rc`, about 50 s a corner) gives:

| corner | final_v, c | final_v, c with the CF's geometry resistance | change |
|---|---|---|---|
| tt, the kit's typical values | 1.2495 V | 1.0076 V | -19.4 % |
| ss_cold, Magic's values | 1.0303 V | 0.7882 V | -23.5 % |
| ss_cold, the kit's high values | 1.0303 V | 0.6825 V | -33.8 % |
| ff_hot, the kit's low values | 1.3124 V | 1.0975 V | -16.4 % |

The requirement (within 10 % of "c") is missed at every corner, and at ss_cold the full-scale
swing falls under the 0.8 V that calibration needs, even at Magic's values. This stand-in leaves
out the pair's own resistance, which the rc netlist holds (it costs the xcp_gm ratio another 0.69
at ss_cold), so the rc pair would swing less again.

## pewlc_bank on bank_c

`signoff sim signoff/pewlc_bank.toml bank_c` and the same of runs/rc/pewlc_bank_rc.toml (the
architecture's Q budget for the LSB unit is 40 or more). The bank is unchanged by the redraw:

| corner | q_lsb, c | q_lsb, rc | dc_lsb_ff, c | dc_lsb_ff, rc | c0_ff, c | c0_ff, rc |
|---|---|---|---|---|---|---|
| tt | 49.76 | 19.34 | 50.24 | 50.07 | 167.27 | 167.20 |
| ss_cold | 37.42 | 16.16 | 57.85 | 57.60 | 176.22 | 176.16 |
| ff_hot | 54.86 | 21.43 | 43.27 | 43.14 | 157.99 | 157.92 |

`python3 runs/rc/paths.py build/rc/bank_rc/spec/bank_c/tt/cells.spice` places the bank's
resistance as before. The MIM plate straps are 0.07 to 0.10 ohm from OUTP or OUTN. The LSB's
switch (MSW0, 6 fingers W 4.88) has group shares of 12.8 ohm (a0) and 21.5 ohm (k0), about 34 ohm
in series with its channel, most of it one element of 53 ohm (106 ohm for an end column) at each
diffusion terminal. A column of 14 n+ contacts at 182 ohm each gives about 13 ohm, so this looks
like Magic's lumping of the diffusion contact rather than the layout. By the geometry the switch
wiring adds about 7 ohm, which would leave Q near 39 at tt (not simulated).

## Before: the first fixed capacitance

The first layout (commit 2968a19) drew each side as one generated pfet array of 8 rows of 16
fingers (W 4.5 L 0.5) in one n-well, with the ring's m1 and vias on its outer side only, so each
row's well was fed from one end across 16 fingers. Its gate spine reached the m5 trunk through two
single-cut stacks. The same records then gave:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| gneg_ratio, c / rc | 3.994 / 2.123 | 3.675 / 1.512 | 3.574 / 1.710 | extracted, xcp_gm |
| cdiff_ff, c / rc | 1612.7 / 865.1 | 1589.9 / 911.3 | 1645.0 / 838.8 | extracted, xcp_gm |
| one row's C at 2.45 GHz against 10 MHz, the kit's rnw | 27 % | | | bench |
| well Q, whole side, the kit's / Magic's values | 0.156 / 0.277 | | | geometry |
| start-up final_v, band 15, tail 15, c / rc | 1.238 / 0.527 V | | | extracted, startup |

The well could not deliver the accumulation charge within a cycle, so the capacitance itself
collapsed. The tied reruns of that time were made without signoff's .spiceinit.
