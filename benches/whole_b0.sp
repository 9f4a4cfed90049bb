* whole_b0: the whole circuit calibrating from reset at band code 0, the highest band
* The whole circuit and measurements of benches/whole.sp with the band code set to 0: the calibrated swing and frequency
* at the band edge where the tank resistance is highest, so that one code moves the swing most, and where
* the top of the coverage is thinnest. After calibration swing_v must lie within 0.8 to 1.4 V and freq_ghz
* at or above 2.60 GHz (the project's rows edge_*_b0, from the second review of the plan).
.param band=0 band2=0 tsw=1 ton=10.05n toff=1 ton2=1
.include whole_circuit.spice
.include whole_measure.spice
.end
