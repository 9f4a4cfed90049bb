* bandchange: a band change after calibration, then a recalibration (the plan's second review)
* The circuit is benches/whole_circuit.spice. It calibrates from reset at band code 0 (EN at 10 ns,
* RST_N at 30 ns, DONE near 885 ns); at 1000 ns the band code changes to 15 with the tail code
* kept, as a synthesizer would select a band; at 1100 ns EN falls, at 1150 ns it rises again, and
* the FSM calibrates anew (DONE near 2030 ns). A band change needs that recalibration: DONE and
* the tail code are valid only for the band they were found at (rtl/pewlc_cal.sv, README).
* Prints: swing_b0_v (calibrated at band 0), stale_swing_v (band 15 on band 0's code, before the
* recalibration: no row, the reason for the rule), done_after_en_low (DONE at 1120 ns: 0 when EN
* low has reset the FSM), and after the recalibration: code, swing_v, freq_ghz.
.param band=0 band2=15 tsw=1000n ton=10.05n toff=1100.05n ton2=1150.05n
.include whole_circuit.spice
.control
tran 10p 2150n 0 5p
let vd = v(outp) - v(outn)
meas tran vsupply find v(vsup) at=990n
let half = 0.5 * vsupply
meas tran vhi0 max vd from=940n to=1000n
meas tran vlo0 min vd from=940n to=1000n
meas tran vhis max vd from=1050n to=1100n
meas tran vlos min vd from=1050n to=1100n
meas tran dn find v(done) at=1120n
meas tran t_done2 when v(done)=$&half rise=2
meas tran vhi max vd from=2090n to=2150n
meas tran vlo min vd from=2090n to=2150n
meas tran ta when vd=0 rise=1 from=2090n
meas tran tb when vd=0 rise=101 from=2090n
meas tran c3 find v(t3) at=2140n
meas tran c2 find v(t2) at=2140n
meas tran c1 find v(t1) at=2140n
meas tran c0 find v(t0) at=2140n
let code = 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let swing_b0_v = (vhi0 - vlo0) / 2
let stale_swing_v = (vhis - vlos) / 2
let done_after_en_low = dn gt half
let recal_done_ns = t_done2 * 1e9
let swing_v = (vhi - vlo) / 2
let freq_ghz = 100 / (tb - ta) / 1e9
print swing_b0_v stale_swing_v done_after_en_low recal_done_ns code swing_v freq_ghz
.endc
.end
