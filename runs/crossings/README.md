# The crossings

Each block's shortest bench at the crossings of the specification's ranges that the three
sign-off corners leave out (specification, The check): ss_caplow (ss, 1.62 V, -40 C, passives
low), ff_caphigh (ff, 1.98 V, 85 C, passives high), ff_hot_lowv (ff, 1.62 V, 85 C). All on the
schematic. The corners and the rows they keep are in signoff/pewlc_crossings.toml, which CI runs.

## Core: band and startup benches

    signoff sim signoff/pewlc_crossings.toml band startup

| | ss_caplow | ff_caphigh | ff_hot_lowv |
|---|---|---|---|
| band 0, GHz (at least 2.60) | 2.6543 | 2.6217 | 2.6565 |
| band 15, GHz (at most 2.30) | 2.2874 | 2.1597 | 2.2371 |
| steps, MHz (5 to 45) | 19.3 to 33.2 | 23.6 to 39.0 | 22.0 to 35.0 |
| settle, tail code 15, ns (at most 150) | 18.6 | 22.5 | 24.5 |

These are after the mend of design notes 12 (make test of 2026-12-25). Before it, with the second
sizer run's point, band 15 was at 2.3219 GHz at ss_caplow, over its 2.30 GHz row, and band 0 at
2.6092 GHz at ff_caphigh.

## Detector and comparator: trip bench, no mismatch

    signoff sim signoff/pewlc_crossings.toml trip --samples 0

| | ss_caplow | ff_caphigh | ff_hot_lowv |
|---|---|---|---|
| trip error against 1.10 V, mV | -21.4 | +22.9 | +24.8 |
| kick on DET / REP at the strobe, mV | -1.34 / -1.28 | 0.85 / 0.63 | -0.50 / -0.77 |

Within the +-35 mV of systematic spread that the trip budget allows (design review R2), and
kickback 2 mV or less (R3). No row: the trip rows hold at typical with mismatch.

## The whole circuit

Not run at the crossings: one whole-circuit run is 4 to 5 minutes of one core, and the rows that
need it hold at the three sign-off corners.
