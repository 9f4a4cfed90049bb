* pushing: supply pushing at band code 8, tail code 8
* Holds the analog macro and the coil model. The frequency is measured at the corner's supply,
* then with the supply source raised by 50 mV, each after 40 ns of start-up from the coil's noise.
* pushing.mhz_per_v = |f(vdd + 50 mV) - f(vdd)| / 50 mV.
.include macro.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* Enable rises at 2 ns through 100 ohm (the logic's driver).
ben en0 0 v = {vdd}*0.5*(1+tanh((time-2.05n)/30p))
ren en0 en 100
* tail code 8 (T3) and band code 8 (B3), static, through 100 ohm
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 0 t2 100
rt1 0 t1 100
rt0 0 t0 100
rb3 hi0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn) v(vsup)
.control
let fr = vector(2)
tran 5p 50n 0 5p
let vd = v(outp) - v(outn)
let vs0 = v(vsup)[0]
meas tran ta when vd=0 rise=1 from=35n
meas tran tb when vd=0 rise=31 from=35n
let fr[0] = 30 / (tb - ta)
alter vsup dc = vs0 + 0.05
tran 5p 50n 0 5p
let vd = v(outp) - v(outn)
meas tran tc when vd=0 rise=1 from=35n
meas tran td when vd=0 rise=31 from=35n
let fr[1] = 30 / (td - tc)
let f_ghz = fr[0] / 1e9
let mhz_per_v = abs(fr[1] - fr[0]) / 0.05 / 1e6
print f_ghz mhz_per_v
.endc
.end
