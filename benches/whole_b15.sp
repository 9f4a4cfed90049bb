* whole_b15: the whole circuit calibrating from reset at band code 15, the lowest band
* The whole circuit and measurements of benches/whole.sp with the band code set to 15: the calibrated swing and frequency
* at the band edge where the tank resistance is lowest and every bank switch loads it, so that full scale
* gives the least swing. After calibration swing_v must lie within 0.8 to 1.4 V and freq_ghz
* at or below 2.30 GHz (the project's rows edge_*_b15, from the second review of the plan).
.param band=15 band2=15 tsw=1 ton=10.05n toff=1 ton2=1
.include whole_circuit.spice
.include whole_measure.spice
.end
