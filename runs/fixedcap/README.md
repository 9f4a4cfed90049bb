# Fixed tank capacitance: the kit's varactor, a rejected candidate

These records size the kit's accumulation varactor, sky130_fd_pr__cap_var_hvt, as a replacement for
the fixed tank capacitance (CF1 on OUTP, CF2 on OUTN in xschem/pewlc_xcp.sch), whose first layout
lost its Q through the n-well (docs/design-notes.md, note 23). The varactor has n+ contacts beside
every gate, and its model carries the gate, contact and well resistance. It was not kept: its model
moves its capacitance by -14 % to +15 % over the process corners, which the band coverage cannot
absorb (note 24). The fixed capacitance stays on pfet_01v8 gate oxide, redrawn with well taps beside
every finger (note 25). Every figure here comes from the schematic and the kit's models (the
combined library of $PDK_ROOT/sky130A/libs.tech, with the corners of signoff/pewlc.limits.toml),
made on 2026-12-25; the schematic change they were made with (W 1.5 L 0.18, 725 fingers a side)
is not in the project.

## One finger's C and Q

`python3 runs/fixedcap/scan.py --jobs 2` writes smallsignal.csv and largesignal.csv. Each row is one
finger with the gate driven and the well and substrate on ground.

- Small signal: AC at 2.45 GHz at a fixed gate bias.
- Large signal: a 2.45 GHz sine of 0.55 V amplitude on the gate around a common mode, and the
  fundamental of the current over the last four of six periods. C is its quadrature part, G its
  in-phase part, and Q is w C / G.

The corners' output common modes are 0.49 V (ss_cold), 0.82 V (tt) and 1.15 V (ff_hot). These are
the operating points of the xcp_gm bench. The table also gives 1.33 V at ff_hot, the highest value
in the design notes. The tank's added loss is G summed over the fingers of one side and halved for
the differential tank, at the count that equals 128 pfet fingers at tt (the large-signal C at
0.82 V). The coil's own loss is 3.25 mS.

Large signal, C in fF / Q / tank G in mS:

| device | fingers a side | tt, 0.82 V | ss_cold, 0.49 V | ff_hot, 1.15 V | ff_hot, 1.33 V | G against the coil |
|---|---|---|---|---|---|---|
| pfet_01v8 W 4.5 L 0.5 (before) | 128 | 17.87 / 160 / 0.110 | 16.54 / 173 / 0.094 | 18.60 / 143 / 0.128 | 19.02 / 141 / 0.132 | 2.9 to 4.1 % |
| hvt W 1 L 0.18 | 922 | 2.48 / 47 / 0.374 | 1.91 / 42 / 0.320 | 2.88 / 65 / 0.316 | 2.89 / 67 / 0.305 | 9.4 to 11.5 % |
| hvt W 1.5 L 0.18 (chosen) | 703 | 3.25 / 43 / 0.405 | 2.45 / 40 / 0.329 | 3.81 / 59 / 0.347 | 3.82 / 61 / 0.337 | 10.1 to 12.5 % |
| hvt W 2 L 0.18 | 568 | 4.03 / 39 / 0.456 | 2.98 / 36 / 0.359 | 4.74 / 52 / 0.395 | 4.75 / 54 / 0.387 | 11.0 to 14.0 % |
| hvt W 3 L 0.18 | 411 | 5.57 / 30 / 0.594 | 4.05 / 29 / 0.449 | 6.59 / 39 / 0.530 | 6.61 / 40 / 0.522 | 13.8 to 18.3 % |
| hvt W 1 L 0.25 | 746 | 3.06 / 36 / 0.486 | 2.32 / 33 / 0.407 | 3.55 / 50 / 0.410 | 3.56 / 52 / 0.396 | 12.2 to 14.9 % |
| hvt W 1.5 L 0.25 | 557 | 4.11 / 34 / 0.521 | 3.05 / 31 / 0.419 | 4.77 / 47 / 0.439 | 4.78 / 48 / 0.427 | 12.9 to 16.0 % |
| hvt W 2 L 0.25 | 444 | 5.15 / 31 / 0.577 | 3.79 / 29 / 0.452 | 5.99 / 42 / 0.487 | 6.01 / 43 / 0.476 | 13.9 to 17.7 % |
| hvt W 3 L 0.25 | 316 | 7.23 / 24 / 0.723 | 5.24 / 23 / 0.549 | 8.44 / 33 / 0.618 | 8.46 / 34 / 0.609 | 16.9 to 22.2 % |
| lvt W 1 L 0.18 | 935 | 2.45 / 29 / 0.599 | 1.78 / 28 / 0.462 | 2.84 / 48 / 0.422 | 2.84 / 54 / 0.380 | 11.7 to 18.4 % |
| lvt W 1.5 L 0.18 | 708 | 3.23 / 27 / 0.659 | 2.28 / 25 / 0.488 | 3.77 / 44 / 0.464 | 3.77 / 49 / 0.418 | 12.9 to 20.3 % |
| lvt W 2 L 0.18 | 569 | 4.02 / 24 / 0.726 | 2.78 / 23 / 0.519 | 4.70 / 40 / 0.520 | 4.71 / 44 / 0.472 | 14.5 to 22.3 % |
| lvt W 3 L 0.18 | 410 | 5.58 / 20 / 0.875 | 3.77 / 20 / 0.592 | 6.57 / 31 / 0.663 | 6.58 / 34 / 0.611 | 18.2 to 26.9 % |

The lvt device at L 0.25 is worse than the lvt device at L 0.18 at every width (smallsignal.csv
and largesignal.csv hold it). Small signal at tt, C in fF / Q against gate bias:

| device | -0.1 V | 0.2 V | 0.5 V | 0.9 V | 1.3 V | 1.9 V |
|---|---|---|---|---|---|---|
| pfet_01v8 W 4.5 L 0.5 (before) | 6.30 / 506 | 10.78 / 271 | 16.73 / 167 | 18.39 / 151 | 19.27 / 144 | 19.75 / 140 |
| hvt W 1 L 0.18 | 1.41 / 123 | 1.85 / 47 | 2.39 / 41 | 2.54 / 50 | 2.56 / 55 | 2.56 / 57 |
| hvt W 1.5 L 0.18 | 1.70 / 115 | 2.35 / 47 | 3.12 / 39 | 3.33 / 45 | 3.36 / 49 | 3.37 / 50 |
| hvt W 2 L 0.18 | 2.00 / 103 | 2.84 / 44 | 3.85 / 35 | 4.13 / 40 | 4.17 / 42 | 4.17 / 43 |
| hvt W 3 L 0.18 | 2.59 / 78 | 3.82 / 37 | 5.31 / 28 | 5.72 / 30 | 5.78 / 31 | 5.78 / 32 |
| lvt W 1 L 0.18 | 1.26 / 157 | 1.60 / 18 | 2.37 / 19 | 2.50 / 37 | 2.51 / 50 | 2.51 / 55 |

The choice follows from the loss first and the finger count second:

- The hvt device loses less than the lvt device at every size. The lvt Q falls to 11 to 19 between
  0.2 and 0.5 V of gate, where the swing spends part of every cycle at ss_cold and tt.
- At L 0.25 the well path under the gate is longer, so Q falls faster than C rises. The loss is
  higher than at L 0.18 for every width.
- At L 0.18 the gate poly's resistance grows with W, so the loss rises with width. W 1.5 adds only
  0.01 to 0.03 mS (under 1 % of the coil's loss) over W 1, and needs 24 % fewer fingers. W 2 adds
  another 0.03 to 0.05 mS for 19 % fewer. W 1.5 is the chosen balance.

## The count that keeps band 0

The band bench was run with the pair as a schematic and the DAC and bank as extracted (a copy of
signoff/pewlc.toml without the pewlc_xcp [[cell]] entry, in build/, not committed):
`signoff sim build/hB/pewlc_sch.toml band --corner tt`. The same bench with the pfet fingers ran on a
second copy whose schematic path holds the committed schematic's netlist.

| fixed capacitance, a side | band 0, tt | band 15, tt |
|---|---|---|
| 128 pfet W 4.5 L 0.5 (before) | 2.7501 GHz | 2.2863 GHz |
| 703 hvt W 1.5 L 0.18 | 2.7805 GHz | 2.2967 GHz |
| 726 hvt W 1.5 L 0.18 | 2.7489 GHz | 2.2780 GHz |
| 725 hvt W 1.5 L 0.18 (chosen) | 2.7503 GHz | 2.2787 GHz |

725 varactor fingers take the place of 128 pfet fingers, or 5.66 varactor fingers per pfet finger.
The oscillator needs 3 % more fingers than the one-finger estimate of 703.

## What it costs

The benches ran on the same arrangement, each with the pfet fingers and with the varactor. They
used `signoff sim build/hB/pewlc_sch.toml startup --corner tt,ss_cold,ff_hot` (pushing at tt, band
at ss_cold and ff_hot) and `signoff sim signoff/pewlc_xcp.toml xcp_gm --schematic --corner
tt,ss_cold,ff_hot` through a copy with the noopiter option described below.

| figure | tt: pfet / varactor | ss_cold: pfet / varactor | ff_hot: pfet / varactor |
|---|---|---|---|
| start-up, band 15, tail 15: final swing | 1.264 / 1.216 V | 1.060 / 1.050 V | 1.331 / 1.240 V |
| start-up, band 15, tail 15: settling | 25.6 / 26.3 ns | 34.4 / 36.5 ns | 23.5 / 24.3 ns |
| xcp_gm: negative-conductance ratio (at least 2.5) | 4.03 / 3.94 | 3.57 / 3.48 | 3.62 / 3.55 |
| xcp_gm: differential capacitance at 2.45 GHz | 1473 / 1515 fF | 1453 / 1300 fF | 1505 / 1687 fF |
| band bench: band 0 | 2.7501 / 2.7503 GHz | 2.7397 / 2.8769 GHz | 2.7403 / 2.6215 GHz |
| band bench: band 15 | 2.2863 / 2.2787 GHz | 2.2227 / 2.2895 GHz | 2.3289 / 2.2504 GHz |
| band bench: largest step | 41.4 / 42.3 MHz | 47.9 / 55.2 MHz | 36.1 / 32.1 MHz |
| pushing, band 8, tail 8 | 56.0 / 3.5 MHz/V | not run | not run |

The swing falls by 1 to 7 % and the start-up ratio by 0.07 to 0.10, which is the varactor's own
modelled loss. The pushing figure drops because the pfet's capacitance followed the output common
mode, and so the supply. The varactor is flat there.

The varactor's capacitance moves much more over the corners than the pfet's did, by -14 to +15 % at
a fixed common mode (0.82 V) against -4 to +3 %. The kit's ss and ff varactor corners move its oxide
thickness, drawn length and threshold. At L 0.18 the ss corner's 0.02 um shorter gate alone is 11 % of its length. The low common mode
at ss_cold takes a further 13 %. The fixed capacitance is about 55 % of the tank,
so band 0 and band 15 move by 4 to 5 % between the corners, against a margin of under 1 % at the
crossings on the extracted blocks (design notes 18).

## Simulating the varactor

- The kit's xschem symbol writes both `VM=@VM` and `m=@VM`, and ngspice multiplies the subcircuit by
  their product (VM 2 gives four fingers). The schematic these records were made with gave CF1 and CF2 their own format, `m=@VM` only. That
  matches the symbol's LVS format and the merged extracted netlist (spice/merge_parallel.py). Copies
  made with m share one mismatch draw of a single finger, so a mismatch run overstates the
  varactor's mismatch. No mismatch row simulates the pair today.
- The varactor's charge is written with log(cosh(...)). In the first Newton iteration of an
  operating point, the gate node can reach hundreds of volts, and ngspice prints "Error: ... out of
  range for cosh". The run then falls back to gmin stepping and finishes with the right values, but
  signoff voids every run that prints an error. This happened at tt in the band bench and in xcp_gm.
  `.option noopiter` skips that first iteration and gives the same figures (xcp_gm at tt: 3.9395
  with and without it). Every configuration that simulates this schematic needs it in its
  [spice] options.
