# The crossings

Each block's shortest bench at the crossings of the specification's ranges that the three
sign-off corners leave out (specification, The check), and the worst corners that the sixteen
corners of ss/ff, 1.62/1.98 V, -40/85 C and passives low/high show (design review R23,
runs/corners): ss_caplow (ss, 1.62 V, -40 C, passives low), ff_caphigh (ff, 1.98 V, 85 C, passives
high), ff_hot_lowv (ff, 1.62 V, 85 C), ss_hot_caplow and ss_hot_caphigh (ss, 1.62 V, 85 C, passives
low and high), ss_hot_highv_caphigh (ss, 1.98 V, 85 C, passives high), ff_cold_lowv_caphigh (ff,
1.62 V, -40 C, passives high) and ff_hot_lowv_caphigh (ff, 1.62 V, 85 C, passives high). The drawn
blocks from their extracted layouts inside the top cell's extracted wiring, the detector and
comparator as schematics. The corners and the rows they keep are in
signoff/pewlc_crossings.toml, which CI runs.

## Core: band and startup benches

    signoff run signoff/pewlc_crossings.toml     (make test runs it)

On the drawn macro, with pewlc_det and pewlc_cmp as schematics and the top cell's wiring extracted
apart from its leaves (the pair, DAC and bank extracted and merged, design notes 19; the wiring,
design notes 35), after the band was re-centred for it (design notes 37): the CI run
in a fresh clone at commit 730720d, 2026-12-26:

| | ss_caplow | ff_caphigh | ff_hot_lowv | ss_hot_caplow | ss_hot_caphigh | ss_hot_highv_caphigh | ff_cold_lowv_caphigh | ff_hot_lowv_caphigh |
|---|---|---|---|---|---|---|---|---|
| band 0, GHz (at least 2.60; 2.62 with margin) | 2.6631 | 2.6264 | 2.6743 | 2.6786 | 2.6610 | 2.6265 | 2.6543 | 2.6664 |
| band 15, GHz (at most 2.30; 2.28 with margin) | 2.2676 | 2.1354 | 2.2148 | 2.2747 | 2.1616 | 2.1382 | 2.1567 | 2.1590 |
| steps, MHz (5 to 45) | 19.5 to 33.4 | 23.2 to 42.2 | 21.9 to 39.1 | 19.7 to 34.3 | 23.5 to 43.1 | 23.1 to 41.7 | 23.5 to 42.6 | 23.8 to 44.0 |
| drift in the slot, MHz (at most 0.2) | 0.040 | 0.009 | 0.015 | 0.026 | 0.053 | 0.008 | 0.069 | 0.017 |
| settle, tail code 15, ns (at most 150) | 22.0 | 30.5 | 27.4 | 28.0 | 29.2 | 32.3 | 25.6 | 27.4 |

Before the top cell was drawn, at the first three crossings (design notes 18 and 25), band 0 was
at 2.6172 GHz at ff_caphigh and band 15 at 2.2859 GHz at ss_caplow. The first landing's figures,
on the schematic before any block was drawn (make test of
2026-12-25, after the mend of design notes 12): band 0 at 2.6543, 2.6217 and 2.6565 GHz, band 15 at
2.2874, 2.1597 and 2.2371 GHz, steps 19.3 to 39.0 MHz, settling 18.6 to 24.5 ns. Before that
mend, with the second sizer run's point, band 15 was at 2.3219 GHz at ss_caplow, over its 2.30 GHz
row, and band 0 at 2.6092 GHz at ff_caphigh.

## Detector and comparator: trip bench, no mismatch

    signoff sim signoff/pewlc_crossings.toml trip --samples 0

With the mended comparator (reset switches on the delayed clock, design notes 14) and the
extracted DAC feeding NBIAS, 2026-12-25, at the first three crossings (a record made before the
top cell was drawn, not made again since; the detector and comparator have not changed):

| | ss_caplow | ff_caphigh | ff_hot_lowv |
|---|---|---|---|
| trip error against 1.10 V, mV | -21.4 | +21.3 | +24.9 |
| kick on DET / REP at the strobe, mV | -1.25 / -1.19 | 0.74 / 0.78 | -0.44 / -0.72 |

Within the +-35 mV of systematic spread that the trip budget allows (design review R2), and
kickback 2 mV or less (R3). No row: the trip rows hold at typical with mismatch.

## The whole circuit

Not run at the crossings: one whole-circuit run is 4 to 5 minutes of one core, and the rows that
need it hold at the three sign-off corners.
