* whole: the whole circuit calibrating its swing from reset, band code 8 (the parameter band)
* The circuit is benches/whole_circuit.spice: every analog block on transistors, the coil model and
* the FSM by d_cosim. EN rises at 10 ns, RST_N at 30 ns; DONE rises about 43 clock cycles later.
* Prints, after calibration: code, done_ns, swing_v (differential peak), freq_ghz, power_mw
* (supply and bias current from VDD over 60 ns with the strobe stopped; the logic's power is
* not in it: the FSM is simulated in Icarus, and its power is the flow's estimate, stated apart).
.include whole_circuit.spice
.control
tran 10p 1000n 0 5p
let vd = v(outp) - v(outn)
meas tran vsupply find v(vsup) at=990n
let half = 0.5 * vsupply
meas tran t_done when v(done)=$&half rise=1
meas tran vhi max vd from=940n to=1000n
meas tran vlo min vd from=940n to=1000n
meas tran ta when vd=0 rise=1 from=940n
meas tran tb when vd=0 rise=101 from=940n
meas tran isup avg i(vsup) from=940n to=1000n
meas tran c3 find v(t3) at=990n
meas tran c2 find v(t2) at=990n
meas tran c1 find v(t1) at=990n
meas tran c0 find v(t0) at=990n
let code = 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let swing_v = (vhi - vlo) / 2
let freq_ghz = 100 / (tb - ta) / 1e9
let power_mw = -isup * vsupply * 1e3
let done_ns = t_done * 1e9
print code done_ns swing_v freq_ghz power_mw
.endc
.end
