* whole_circuit: the whole circuit for the whole-circuit benches (whole, whole_b0, whole_b15,
* bandchange). Every analog block on transistors (the pewlc macro: pair, tail DAC, band bank,
* detector, comparator), the coil model (its seeded thermal noise is the only start-up kick), and
* the calibration FSM (rtl/pewlc_cal.sv) in the loop by d_cosim on Icarus. The FSM's outputs meet
* only the cells' own input inverters (T3..T0 at the DAC, STROBE at the comparator's buffer).
* Clock, reset, enable and references come from the bench through source impedances with real
* edges. The including deck defines, once each and before this file, the parameters band, band2,
* tsw (the band code and its change), ton, toff and ton2 (the enable's edges): a parameter that
* an expression uses must not be given twice, or the expression may keep the first value.
.include macro.spice
.include ../spice/pewlc_cal_cosim.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* 50 MHz clock, first rise at 5 ns, 10-90% edges of 100 ps (tanh of 70 sin), 50 ohm driver,
* 10 fF of clock-pin load
bclk clk0 0 v = {vdd}*0.5*(1+tanh(70*sin(2*pi*50meg*(time-5n))))
rclk clk0 clk 50
cclk clk 0 10f
* enable: rises at ton; for a recalibration it falls at toff and rises again at ton2 (a bench that
* does not recalibrate puts them at 1 s, beyond its run); reset release at 30 ns; through 100 ohm
ben en0 0 v = {vdd}*0.5*(1+tanh((time-{ton})/30p)-tanh((time-{toff})/30p)+tanh((time-{ton2})/30p))
ren en0 en 100
brst rst0 0 v = {vdd}*0.5*(1+tanh((time-30.05n)/30p))
rrst rst0 rst_n 100
* band code: band, changing to band2 at tsw (1 s, beyond the run, for a bench that keeps its band),
* through 100 ohm; bit k of a code c is floor(c/2^k) - 2 floor(c/2^(k+1)), bi before tsw, bf after
* (one brace expression holding both codes' bits read wrong in ngspice 45: design notes)
.param bi3={floor(band/8)-2*floor(band/16)} bf3={floor(band2/8)-2*floor(band2/16)}
.param bi2={floor(band/4)-2*floor(band/8)} bf2={floor(band2/4)-2*floor(band2/8)}
.param bi1={floor(band/2)-2*floor(band/4)} bf1={floor(band2/2)-2*floor(band2/4)}
.param bi0={floor(band/1)-2*floor(band/2)} bf0={floor(band2/1)-2*floor(band2/2)}
bb3 b3a 0 v = {vdd}*({bi3}+({bf3}-{bi3})*0.5*(1+tanh((time-{tsw})/30p)))
bb2 b2a 0 v = {vdd}*({bi2}+({bf2}-{bi2})*0.5*(1+tanh((time-{tsw})/30p)))
bb1 b1a 0 v = {vdd}*({bi1}+({bf1}-{bi1})*0.5*(1+tanh((time-{tsw})/30p)))
bb0 b0a 0 v = {vdd}*({bi0}+({bf0}-{bi0})*0.5*(1+tanh((time-{tsw})/30p)))
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
xcal clk rst_n en cmpq t3 t2 t1 t0 strobe done pewlc_cal_ng
.save v(vsup) v(outp) v(outn) v(t3) v(t2) v(t1) v(t0) v(done) v(strobe) v(cmpq) i(vsup) v(xdut.det) v(xdut.rep)
