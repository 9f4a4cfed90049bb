# pewlc at the sixteen corners

This folder holds the record of the band bench (benches/band.sp, tail code 8) and the start-up
bench (benches/startup.sp, tail code 15, band code 15) on the whole macro at every combination of
ss and ff transistors, 1.62 and 1.98 V, -40 and 85 C, and passives low and high (the kit's
resistor and capacitor corners together). The configuration is runs/corners/pewlc_corners.toml,
with the same cells as signoff/pewlc.toml and no row, so nothing here is a sign-off.

The record has not been made yet. It is made on the finished macro with `make corners`, which
runs both benches at the sixteen corners into build/corners, and then runs/corners/record.py
writes corners.csv and this README in place of this text (every corner's figures, the run's date
and commit, which blocks were extracted, the level above the leaves, and the worst corner of each
figure), and docs/datasheet/corners.py writes the datasheet's corner table
(docs/datasheet/corners.md).

| column of corners.csv | bench | figure the bench prints |
|---|---|---|
| f_band0_ghz | band | f_top_ghz: band 0 (tail code 8), GHz |
| f_band15_ghz | band | f_bottom_ghz: band 15 (tail code 8), GHz |
| step_max_mhz | band | step_max_mhz: largest adjacent step, MHz |
| step_min_mhz | band | step_min_mhz: smallest adjacent step, MHz |
| drift_max_mhz | band | drift_max_mhz: largest drift of a band in its slot, MHz |
| startup_ns | startup | settle_ns: start-up, settled within 10 % (tail code 15, band 15), ns |
| fullscale_v | startup | final_v: full-scale swing (tail code 15, band 15), V |

A corner whose bench printed no figure, or reported an error, is a row with status "failed" and its
reason, and `make corners` then fails after writing the record. `make corners CORNERS=A,B` runs
only the corners named (a trial, not the record) and leaves the datasheet's table as it was.

One corner takes about 190 s of one core: the band bench about 145 s and the start-up bench about
45 s, plus about 10 s for each `signoff sim` to check and load the extracted blocks (a trial of
ss_lv_hot_caplow and ff_lv_cold_caphigh with JOBS=2 on 2026-12-26 took 199 s wall and 388 s of
CPU). From that trial, the sixteen corners should take about 50 minutes of one core, so about
25 minutes with JOBS=2.
