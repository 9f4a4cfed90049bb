* whole: the whole circuit calibrating its swing from reset, band code 8
* Every analog block on transistors (the pewlc macro: pair, tail DAC, band bank, detector,
* comparator), the coil model (its seeded thermal noise is the only start-up kick), and the
* calibration FSM (rtl/pewlc_cal.sv) in the loop by d_cosim on Icarus. The FSM's outputs meet
* only the cells' own input inverters (T3..T0 at the DAC, STROBE at the comparator's buffer).
* Clock, reset, enable and references come from the bench through source impedances with real
* edges. EN rises at 10 ns, RST_N at 30 ns; DONE rises about 43 clock cycles later.
* Prints, after calibration: code, done, swing_v (differential peak), freq_ghz, power_mw
* (supply and bias current from VDD over 60 ns with the strobe stopped; the logic's power is
* not in it: the FSM is simulated in Icarus, and its power is the flow's estimate, stated apart).
.include ../spice/pewlc.spice
.include ../spice/coil.spice
.include ../spice/pewlc_cal_cosim.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* 50 MHz clock, first rise at 5 ns, 10-90% edges of 100 ps (tanh of 70 sin), 50 ohm driver,
* 10 fF of clock-pin load
bclk clk0 0 v = {vdd}*0.5*(1+tanh(70*sin(2*pi*50meg*(time-5n))))
rclk clk0 clk 50
cclk clk 0 10f
* enable at 10 ns and reset release at 30 ns, through 100 ohm
ben en0 0 v = {vdd}*0.5*(1+tanh((time-10.05n)/30p))
ren en0 en 100
brst rst0 0 v = {vdd}*0.5*(1+tanh((time-30.05n)/30p))
rrst rst0 rst_n 100
* band code 8 (B3), static, through 100 ohm
vhi hi0 0 {vdd}
rb3 hi0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
xcal clk rst_n en cmpq t3 t2 t1 t0 strobe done pewlc_cal_ng
.save v(vsup) v(outp) v(outn) v(t3) v(t2) v(t1) v(t0) v(done) v(strobe) v(cmpq) i(vsup) v(xdut.det) v(xdut.rep)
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
