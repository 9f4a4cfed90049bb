* whole: the whole circuit calibrating its swing from reset, band code 8 (the parameter band)
* The circuit is benches/whole_circuit.spice: every analog block on transistors, the coil model and
* the FSM by d_cosim. EN rises at 10 ns, RST_N at 30 ns; DONE rises about 43 clock cycles later.
* Prints, after calibration: code, done_ns, swing_v (differential peak), freq_ghz, power_mw
* (supply and bias current from VDD over 60 ns with the strobe stopped; the logic's power is
* not in it: the FSM is simulated in Icarus, and its power is the flow's estimate, stated apart).
.param band=8 band2=8 tsw=1 ton=10.05n toff=1 ton2=1
.include whole_circuit.spice
.include whole_measure.spice
.end
