* band: the sixteen band frequencies of the core at tail code 8, stepped in one run
* Holds the analog macro (pewlc_xcp, pewlc_dac, pewlc_bank, with the detector and comparator
* as its load) and the coil model; tail code 8, comparator idle (STROBE low).
* The oscillator starts from the coil's noise in band 0 (60 ns), then the band code steps every
* 20 ns as a running VCO's would; each band's frequency is counted over the last 10 ns of its slot.
* Prints f_top_ghz (band 0), f_bottom_ghz (band 15), step_min_mhz and step_max_mhz
* (adjacent steps f(b) - f(b+1); a negative step is an inversion), and each band's frequency.
.include ../spice/pewlc.spice
.include ../spice/coil.spice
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
* Band code steps 0, 1, ..., 15 in one run: band b from 60 + 20 b ns, through 100 ohm.
* Each bit is a sum of its tanh edges.
bb3 b3a 0 v = {vdd}*(0.5+0.5*(+tanh((time-220.05n)/30p)))
bb2 b2a 0 v = {vdd}*(0.5+0.5*(+tanh((time-140.05n)/30p)-tanh((time-220.05n)/30p)+tanh((time-300.05n)/30p)))
bb1 b1a 0 v = {vdd}*(0.5+0.5*(+tanh((time-100.05n)/30p)-tanh((time-140.05n)/30p)+tanh((time-180.05n)/30p)-tanh((time-220.05n)/30p)+tanh((time-260.05n)/30p)-tanh((time-300.05n)/30p)+tanh((time-340.05n)/30p)))
bb0 b0a 0 v = {vdd}*(0.5+0.5*(+tanh((time-80.05n)/30p)-tanh((time-100.05n)/30p)+tanh((time-120.05n)/30p)-tanh((time-140.05n)/30p)+tanh((time-160.05n)/30p)-tanh((time-180.05n)/30p)+tanh((time-200.05n)/30p)-tanh((time-220.05n)/30p)+tanh((time-240.05n)/30p)-tanh((time-260.05n)/30p)+tanh((time-280.05n)/30p)-tanh((time-300.05n)/30p)+tanh((time-320.05n)/30p)-tanh((time-340.05n)/30p)+tanh((time-360.05n)/30p)))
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
tran 5p 380n 0 5p
let vd = v(outp) - v(outn)
let b = 0
while b < 16
  let t1 = 70n + b * 20n
  let t2 = t1 + 10n
  meas tran ta when vd=0 rise=1 from=$&t1
  meas tran tb when vd=0 rise=21 from=$&t1
  meas tran vhi max vd from=$&t1 to=$&t2
  meas tran vlo min vd from=$&t1 to=$&t2
  let f[b] = 20 / (tb - ta)
  let fb = 20 / (tb - ta) / 1e9
  let ab = (vhi - vlo) / 2
  echo "sweep: band $&b tail 8 f_ghz $&fb swing_v $&ab"
  let b = b + 1
end
let steps = f[0,14] - f[1,15]
let f_top_ghz = f[0] / 1e9
let f_bottom_ghz = f[15] / 1e9
let step_min_mhz = vecmin(steps) / 1e6
let step_max_mhz = vecmax(steps) / 1e6
print f_top_ghz f_bottom_ghz step_min_mhz step_max_mhz
.endc
.end
