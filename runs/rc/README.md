# Resistance records of the drawn pair and bank

These records show where the tank's loss sits in the drawn pewlc_xcp and pewlc_bank, as signoff's
resistance extraction (parasitics "rc") sees it and as the drawn geometry gives it. The figures
below were made on 2026-12-25 from the layouts at commit 2968a19. `make rc` reruns every one of
them into build/rc in about 40 s on 2 cores, and build/rc/status.txt says how each step ended (a
step that printed no figure fails the target; an rc row that is missed is a figure, not a failure).

Sources: "extracted, c" is signoff's capacitance-only extraction, "extracted, rc" its resistance
extraction (Magic's extresist, the tech file's extract style ngspice), "geometry" is arithmetic on
the drawn dimensions with the kit's sheet and contact values (libs.tech/combined/rescap, the
corner's file) or Magic's (sky130A.tech), and "bench" is benches/cf_group.sp.

## Files

| file | what |
|---|---|
| pewlc_xcp_rc.toml, pewlc_bank_rc.toml | copies of signoff/pewlc_xcp.toml and pewlc_bank.toml with parasitics "rc" (the bank's layout fault left out) |
| paths.py | the resistance from each net's pin to every device terminal on it, in an rc netlist |
| tie.py | a copy of an rc netlist with chosen terminals of one device size moved onto their pins |
| geometry.py | the fixed capacitor's gate and well resistance and Q from its drawn dimensions |
| cf_group.sh | runs benches/cf_group.sp at one corner with the kit's models in signoff's order |
| record.sh | everything above, into one folder (`make rc`) |

To run one part alone:

    signoff sim runs/rc/pewlc_xcp_rc.toml xcp_gm --corner tt,ss_cold,ff_hot --out build/rc/xcp_rc -j 2
    python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice
    python3 runs/rc/geometry.py --corner typical
    runs/rc/cf_group.sh tt build/rc/cf_group/tt

A configuration can also choose its parasitics from the command line: with `parasitics = "$par"`
and `[vars] par = "c"`, `signoff sim CONFIG BENCH -D par=rc` extracts with resistance, and
`-D par=foo` is refused at run time ("parasitics is "c" or "rc""). The copies here leave the
signed-off configurations as they are.

The rc netlist is extracted once with Magic's nominal values and simulated at every corner, so its
wiring resistors do not follow the corner's res = "high" or "low". Every device's own model does.

## pewlc_xcp on xcp_gm

`signoff sim signoff/pewlc_xcp.toml xcp_gm` and the same of runs/rc/pewlc_xcp_rc.toml, at tt,
ss_cold and ff_hot (the row's budget is a ratio of 2.5 or more):

| corner | gneg_ratio, c | gneg_ratio, rc | cdiff_ff, c | cdiff_ff, rc | gdiff_ms, c | gdiff_ms, rc |
|---|---|---|---|---|---|---|
| tt | 3.994 | 2.123 | 1612.7 | 865.1 | -12.97 | -6.89 |
| ss_cold | 3.675 | 1.512 | 1589.9 | 911.3 | -11.93 | -4.91 |
| ff_hot | 3.574 | 1.710 | 1645.0 | 838.8 | -11.61 | -5.55 |

The same rc netlist at tt with the fixed capacitor's (CF1, CF2) terminals moved onto their pins
(`runs/rc/tie.py`, then the run's own run.sp; steps tied_* of `make rc`):

| fixed capacitor's terminals on their pins | gneg_ratio | cdiff_ff | gdiff_ms |
|---|---|---|---|
| none (the rc netlist) | 2.123 | 865.1 | -6.89 |
| bodies (well) | 1.816 | 1595.2 | -5.90 |
| gates | 2.241 | 935.6 | -7.28 |
| bodies and gates | 3.629 | 1729.1 | -11.78 |

The well takes the capacitance: with the bodies on VSS it comes back, and the gate path then
carries the whole capacitor's current, so the ratio falls further, to 1.82. Neither path alone
accounts for the loss. With both on their pins the ratio is 3.63, and what is left against the
"c" netlist's 3.99 is mostly the pair's own gate and drain resistance. With both tied, the rc
netlist shows 116 fF more than the "c" netlist. That difference has not been traced.

## Resistance paths in the rc netlist

`python3 runs/rc/paths.py build/rc/xcp_rc/spec/xcp_gm/tt/cells.spice` splits the netlist's
resistors by net and solves each net's mesh at DC with its pin grounded. "Each" is a terminal's
resistance to the pin with 1 A into that terminal alone. "Share" is the group's equal-share figure,
the sum of the mesh's inverse over the group divided by N squared, which is the series resistance
that the whole group sees when every terminal takes the same current. N times the share is the
same figure for one finger, comparable with one finger's reactance (3609 ohm for 18 fF at
2.45 GHz).

| path (extracted, rc) | terminals | each, ohm (min / median / max) | share, ohm | N x share, ohm |
|---|---|---|---|---|
| OUTP pin to CF1 gates | 128 | 210.9 / 213.5 / 218.6 | 9.18 | 1176 |
| OUTN pin to CF2 gates | 128 | 210.9 / 213.8 / 219.4 | 9.36 | 1199 |
| VSS pin to CF1 (or CF2) well bodies | 128 | 22.2 / 103.9 / 174.7 (both sides) | 68.7 | 8793 |
| VSS pin to CF source and drain | 256 each | 17.5 / 19.5 / 62.4 | 2.24 | 573 |
| OUTP pin to PMOS pair drains and sources (MP1, MP2) | 20 + 20 | 43.4 / 43.8 / 44.0 | 3.47 | 69.4 |
| OUTP pin to NMOS pair drains and sources (MN1, MN2) | 8 + 8 | 20.9 / 21.6 / 21.8 | 5.39 | 43.1 |
| OUTN pin to PMOS pair gates | 40 | 1058 / 1058 / 1059 | 28.3 | 1132 |
| OUTP pin to CC2's top plate | 1 | 0.72 | 0.72 | |
| CC2's bottom plate to the NMOS gates on GN | 16 | 999.3 / 1000 / 1001 | 71.0 | 1136 |
| CC1's bottom plate to the NMOS gates on GP | 16 | 999.5 / 1000 / 1001 | 71.3 | 1140 |
| CC2's bottom plate to RB2 | 1 | 34.0 | | |

The netlist holds 6,672 resistors. 939 of them are 1 Mohm or more (the largest 5.7e10 ohm), 391 on
VSS, 347 on OUTP and OUTN and 184 on VDD. None of them is the only path to a device terminal (the
largest terminal-to-pin figure is 1.06 kohm), so they act as opens beside real paths.

The coupling path is the NMOS gates' own poly. The wiring from the MIM plate to the gate bars
adds under an ohm (every gate sits within 2 ohm of every other). The 1000 ohm of each finger is
Magic's lumped gate node. Poly distributed along a finger contacted at one end gives R/3, which is
512 ohm for W 6.06 L 0.19 (48.2 ohm a square). Adding the neck, the contact (145 ohm) and the mcon
gives about 730 ohm. For the PMOS pair's fingers (W 5.81 L 0.17) the same arithmetic gives about
760 ohm, where Magic has 1058.

## Geometry of the fixed capacitor

Each side is one generated pfet array. It has 8 rows of 16 fingers (W 4.5 L 0.5, pitch 0.79 um,
row pitch 5.68 um) in an n-well of 14.3 by 46.5 um, with an n-tap ring all round. Three things in
the drawing set the series resistance:

- Gate: each finger is contacted at both ends (one poly contact and one mcon an end). Its m1 gate
  bars run along the rows to an m1 spine (0.6 um wide, 45 um long) beside the OUTP trunk. The spine
  reaches the m5 trunk through only two stacks, each one cut of via1, via2 and via3 and one via4,
  at the two lowest channels between rows (y = -32.53 and -26.85 um). The other five channels lie
  within 2.2 um of a bus's via4 on the trunk and get no stack.
- Well: the accumulation charge is electrons, which only the n-well supplies. The p+ source and
  drain stripes on VSS cannot. The ring's m1 and its vias are on the outer side only (the
  generator's viagl 100 and the row straps' via onto that side). The inner, top and bottom sides
  reach VSS through the ring's li alone, about 3.4 kohm along the inner side. So each row's well
  is fed from one end across 16 fingers.
- Source and drain: 13 p+ contacts a column at 600 ohm each (rcp) give about 46 ohm a column. They
  carry only the overlap charge.

`python3 runs/rc/geometry.py` (`--corner high` and `low` for the rescap corners) lumps each
distributed path as a ladder fed at one end. A uniformly fed line gives R/3 from one end and R/12
from both. Q is for 18 fF a finger at 2.45 GHz (2.30 pF a side). Kit values are typical:

| figure (geometry) | kit, ohm | Q | Magic's values, ohm | Q |
|---|---|---|---|---|
| gate, one finger (poly 433.8 ohm / 12, each end's 177.2 ohm in parallel) | 124.8 | 28.9 | 128.1 | 28.2 |
| gate, one row (16 fingers and their bars) | 8.72 | 25.9 | 8.93 | 25.3 |
| gate, spine, two stacks (11.7 ohm each) and trunk, a side | 7.50 | 3.76 | 7.51 | 3.76 |
| gate, whole side | 8.59 | 3.28 | 8.62 | 3.27 |
| well, one row fed from the outer ring side | 1445 | 0.156 | 813 | 0.277 |
| well, one row if fed from both ring sides | 204 | 1.10 | 116 | 1.95 |
| well, whole side | 181 | 0.156 | 102 | 0.277 |
| gate and well, whole side | 189 | 0.149 | 110 | 0.256 |

The kit's n-well is 1700 ohm a square (rnw; 2022 at res high, 1378 at res low), where Magic's tech
file uses 950. The well under the p+ stripes is pinched, so even 1700 is a lower bound. With the
kit's high values the gate path of a whole side is 16.2 ohm (Q 1.74), because its stacks' vias
double (25.8 ohm a stack).

Beside the rc netlist: the whole side's gate figure (8.6 ohm) agrees with the rc netlist's share
(9.2 ohm). The well figure at Magic's sheet (102 ohm, one-sided feed) is above the rc netlist's
share (68.7 ohm), which also draws a little through the li on the other three ring sides. At the
kit's sheet it is 181 ohm. Both give a well Q well under 1 at 2.45 GHz.

## One row on the bench (benches/cf_group.sp)

`runs/rc/cf_group.sh CORNER build/rc/cf_group/CORNER` writes the corner's model lines (as signoff's
header has them) before the deck and runs ngspice. signoff does not run this deck itself. It
refuses a bench that instantiates none of its cells ("bench cf_group instantiates none of the
cells"), and a command bench must read $SIGNOFF_NETLIST. The deck holds one row of 16 CF fingers
with its resistors taken from the corner's rescap values. The cases add one path at a time:

- ideal: every path shorted, the model alone;
- gate: the finger's poly and contacts, and the bars;
- well: and the well ladder from the fed ring side at the kit's rnw;
- magic: the same ladder at Magic's 950 ohm a square;
- feed: the well case and the row's share (8 rows) of the spine, stacks and trunk.

A single varactor finger, sky130_fd_pr__cap_var_hvt W 2 L 0.18, is simulated beside them, with its
gate on the bias and its well on ground. Its model carries its own gate and well resistance.
Figures are C in fF at 2.45 GHz / Q.

| corner, gate bias | ideal | gate | well | magic | feed | varactor finger |
|---|---|---|---|---|---|---|
| tt, 0.5 V | 267.6 / 165 | 267.1 / 23.8 | 78.0 / 2.16 | 88.4 / 1.78 | 72.7 / 1.82 | 3.85 / 35.4 |
| tt, 0.9 V | 294.2 / 149 | 293.6 / 21.7 | 80.1 / 2.06 | 91.2 / 1.72 | 74.2 / 1.74 | 4.13 / 39.6 |
| tt, 1.3 V | 308.4 / 142 | 307.7 / 20.7 | 81.1 / 2.02 | 92.5 / 1.69 | 75.0 / 1.70 | 4.17 / 42.2 |
| ss_cold, 0.9 V | 299.8 / 146 | 298.8 / 16.6 | 77.8 / 2.16 | 91.9 / 1.71 | 67.4 / 1.58 | 3.58 / 35.0 |
| ff_hot, 0.9 V | 288.1 / 153 | 287.9 / 32.1 | 82.8 / 1.94 | 90.0 / 1.72 | 79.0 / 1.75 | 4.72 / 50.6 |

At 10 MHz every row case gives the ideal row's capacitance (294 fF at tt, 0.9 V), so the well does
not remove capacitance. It delays the charge beyond a 2.45 GHz cycle. The row's C at 2.45 GHz falls
to 27% (kit's sheet) or 31% (Magic's). In the rc netlist the fixed capacitor keeps about 36% (865
of 1613 fF of the whole block, about 1165 fF of it the fixed capacitor's). The varactor finger
holds Q 35 to 54 with its own resistances. About 4.4 fingers of it make one CF finger's 18 fF.

## pewlc_bank on bank_c

`signoff sim signoff/pewlc_bank.toml bank_c` and the same of runs/rc/pewlc_bank_rc.toml (the
architecture's Q budget for the LSB unit is 40 or more):

| corner | q_lsb, c | q_lsb, rc | dc_lsb_ff, c | dc_lsb_ff, rc | c0_ff, c | c0_ff, rc |
|---|---|---|---|---|---|---|
| tt | 49.76 | 19.34 | 50.24 | 50.07 | 167.27 | 167.20 |
| ss_cold | 37.42 | 16.16 | 57.85 | 57.60 | 176.22 | 176.16 |
| ff_hot | 54.86 | 21.43 | 43.27 | 43.14 | 157.99 | 158.00 |

Magic's rc extraction ran on the bank without an error. It wrote 6,602 resistors, 2,201 of them
1 Mohm or more (the largest 9.4e14 ohm, 2,040 on VSS). `python3 runs/rc/paths.py
build/rc/bank_rc/spec/bank_c/tt/cells.spice` places the resistance as follows:

- MIM plate straps: every unit's top plate is 0.07 to 0.10 ohm from OUTP or OUTN, and a bit's
  bottom plates are within 0.03 to 0.22 ohm of one another. They are not where the loss is.
- Switch: each finger terminal of the LSB's switch (MSW0, 6 fingers W 4.88) is 31.8 ohm from the
  a0 plate and 32.1 to 108 ohm from the k0 plate. The group shares are 12.8 ohm (a0) and 21.5 ohm
  (k0), about 34 ohm in series with the switch's channel. That matches the drop in Q. The LSB's
  50 fF step (1300 ohm at 2.45 GHz) needs about 26 ohm of series loss for Q 49.8 and about 67 ohm
  for Q 19.3.
- Most of it is one element at each diffusion terminal: 53 ohm from a shared column's node to each
  of its two fingers, and 106 ohm for an end column. A column of 14 n+ contacts at 182 ohm each
  (rcn) gives about 13 ohm. The difference looks like Magic's lumping of the diffusion contact,
  not the layout. By the geometry the LSB's switch wiring adds about 7 ohm, which would leave Q
  near 39 at tt. That estimate is not simulated.
