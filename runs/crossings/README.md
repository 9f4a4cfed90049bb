# The crossings

Each block's shortest bench at the crossings of the specification's ranges that the three
sign-off corners leave out (specification, The check): ss_caplow (ss, 1.62 V, -40 C, passives
low), ff_caphigh (ff, 1.98 V, 85 C, passives high), ff_hot_lowv (ff, 1.62 V, 85 C). The drawn blocks
from their extracted layouts, the detector and comparator as schematics. The corners and the rows they keep are in signoff/pewlc_crossings.toml, which CI runs.

## Core: band and startup benches

    signoff run signoff/pewlc_crossings.toml     (make test runs it)

On the extracted pewlc_xcp, pewlc_dac and pewlc_bank (their merged netlists, design notes 19),
with the detector and comparator as schematics, after the coverage was re-centred for the layout
(design notes 18; `signoff run signoff/pewlc_crossings.toml`, 2026-12-25):

| | ss_caplow | ff_caphigh | ff_hot_lowv |
|---|---|---|---|
| band 0, GHz (at least 2.60) | 2.6578 | 2.6245 | 2.6561 |
| band 15, GHz (at most 2.30) | 2.2819 | 2.1557 | 2.2299 |
| steps, MHz (5 to 45) | 18.1 to 35.9 | 22.2 to 40.8 | 20.6 to 37.7 |
| settle, tail code 15, ns (at most 150) | 22.3 | 24.4 | 27.2 |

The first landing's figures, on the schematic before any block was drawn (make test of
2026-12-25, after the mend of design notes 12): band 0 at 2.6543, 2.6217 and 2.6565 GHz, band 15 at
2.2874, 2.1597 and 2.2371 GHz, steps 19.3 to 39.0 MHz, settling 18.6 to 24.5 ns. Before that
mend, with the second sizer run's point, band 15 was at 2.3219 GHz at ss_caplow, over its 2.30 GHz
row, and band 0 at 2.6092 GHz at ff_caphigh.

## Detector and comparator: trip bench, no mismatch

    signoff sim signoff/pewlc_crossings.toml trip --samples 0

With the mended comparator (reset switches on the delayed clock, design notes 14) and the
extracted DAC feeding NBIAS, 2026-12-25:

| | ss_caplow | ff_caphigh | ff_hot_lowv |
|---|---|---|---|
| trip error against 1.10 V, mV | -21.4 | +21.3 | +24.9 |
| kick on DET / REP at the strobe, mV | -1.25 / -1.19 | 0.74 / 0.78 | -0.44 / -0.72 |

Within the +-35 mV of systematic spread that the trip budget allows (design review R2), and
kickback 2 mV or less (R3). No row: the trip rows hold at typical with mismatch.

## The whole circuit

Not run at the crossings: one whole-circuit run is 4 to 5 minutes of one core, and the rows that
need it hold at the three sign-off corners.
