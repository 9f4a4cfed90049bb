* band: the sixteen band frequencies of the core at tail code 8, stepped in one run
* Holds the analog macro (pewlc_xcp, pewlc_dac, pewlc_bank, with the detector and comparator
* as its load) and the coil model; tail code 8, comparator idle (STROBE low).
* The oscillator starts from the coil's noise in band 0, which it holds until 170 ns; then the band
* code steps every 52 ns as a running VCO's would. Each band is counted in two successive windows
* of 20 periods that end before the next code edge: the band's frequency is the later window's,
* its drift the later less the earlier. The 52 ns slot lets a bit that turns off settle (its weak
* pull-ups, slowest at ss and 85 C) to under 0.1 MHz before the windows.
* Prints f_top_ghz (band 0), f_bottom_ghz (band 15), step_min_mhz and step_max_mhz
* (adjacent steps f(b) - f(b+1); a negative step is an inversion), drift_max_mhz (the largest
* |drift| over the sixteen bands), and each band's frequency and drift.
.include macro.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* Enable rises at 2 ns through 100 ohm (the logic's driver).
ben en0 0 v = {vdd}*0.5*(1+tanh((time-2.05n)/30p))
ren en0 en 100
* Tail code 8 (T3 high), static, through 100 ohm.
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* Band code steps 0, 1, ..., 15 in one run: band b from 170 + 52 (b - 1) ns, through 100 ohm.
* Each bit is a sum of its tanh edges.
bb3 b3a 0 v = {vdd}*(0.5+0.5*(+tanh((time-534.05n)/30p)))
bb2 b2a 0 v = {vdd}*(0.5+0.5*(+tanh((time-326.05n)/30p)-tanh((time-534.05n)/30p)+tanh((time-742.05n)/30p)))
bb1 b1a 0 v = {vdd}*(0.5+0.5*(+tanh((time-222.05n)/30p)-tanh((time-326.05n)/30p)+tanh((time-430.05n)/30p)-tanh((time-534.05n)/30p)+tanh((time-638.05n)/30p)-tanh((time-742.05n)/30p)+tanh((time-846.05n)/30p)))
bb0 b0a 0 v = {vdd}*(0.5+0.5*(+tanh((time-170.05n)/30p)-tanh((time-222.05n)/30p)+tanh((time-274.05n)/30p)-tanh((time-326.05n)/30p)+tanh((time-378.05n)/30p)-tanh((time-430.05n)/30p)+tanh((time-482.05n)/30p)-tanh((time-534.05n)/30p)+tanh((time-586.05n)/30p)-tanh((time-638.05n)/30p)+tanh((time-690.05n)/30p)-tanh((time-742.05n)/30p)+tanh((time-794.05n)/30p)-tanh((time-846.05n)/30p)+tanh((time-898.05n)/30p)))
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn)
.control
let f = vector(16)
let drift = vector(16)
tran 5p 950n 0 5p
let vd = v(outp) - v(outn)
let b = 0
while b < 16
  * windows: 40 periods from 20 ns before the slot's end (at least 2.1 GHz fits)
  let tend = 170n + b * 52n
  let tw = tend - 20n
  meas tran ta when vd=0 rise=1 from=$&tw
  meas tran tc when vd=0 rise=41 from=$&tw
  * A failed measure keeps its last value: check that both windows lie inside the slot.
  if ta < tw or tc < ta or tc > tend
    echo "Error: band $&b: the two windows do not fit between $&tw and $&tend s"
    quit 1
  end
  * period counts as trig-targ differences, which keep their digits late in the run
  meas tran p1 trig vd val=0 rise=1 td=$&tw targ vd val=0 rise=21 td=$&tw
  meas tran p2 trig vd val=0 rise=21 td=$&tw targ vd val=0 rise=41 td=$&tw
  meas tran tb when vd=0 rise=21 from=$&tw
  meas tran vhi max vd from=$&tb to=$&tc
  meas tran vlo min vd from=$&tb to=$&tc
  let f[b] = 20 / p2
  let drift[b] = 20 / p2 - 20 / p1
  let fb = 20 / p2 / 1e9
  let f1b = 20 / p1 / 1e9
  let db = drift[b] / 1e6
  let ab = (vhi - vlo) / 2
  echo "sweep: band $&b tail 8 f_ghz $&fb swing_v $&ab"
  echo "drift: band $&b f1_ghz $&f1b f2_ghz $&fb drift_mhz $&db"
  let b = b + 1
end
let steps = f[0,14] - f[1,15]
let f_top_ghz = f[0] / 1e9
let f_bottom_ghz = f[15] / 1e9
let step_min_mhz = vecmin(steps) / 1e6
let step_max_mhz = vecmax(steps) / 1e6
let drift_max_mhz = vecmax(abs(drift)) / 1e6
print f_top_ghz f_bottom_ghz step_min_mhz step_max_mhz drift_max_mhz
.endc
.end
