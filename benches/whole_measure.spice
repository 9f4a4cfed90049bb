* whole_measure: the measurements of the whole-circuit benches after one calibration (whole,
* whole_b0, whole_b15): code, done_ns, swing_v (differential peak, 940 to 1000 ns), freq_ghz (100
* periods from 940 ns), power_mw (supply and bias current from VDD over 940 to 1000 ns, the strobe
* stopped; the logic's power is not in it: the FSM is simulated in Icarus, and its power is the
* flow's estimate, stated apart).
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
