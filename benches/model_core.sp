* model_core: the core at three (band, tail) pairs, the run that the model is judged against
* Part of the model bench (benches/model.py), which sets c0, c8 and c15, the tail codes that the
* calibration logic chose on the model at band codes 0, 8 and 15, and includes the corner's models
* and cells. It is a transistor run that gave the model none of its parameters (the band sweep and
* the tail sweep did that).
* Holds the analog macro (pewlc_xcp, pewlc_dac, pewlc_bank, with the detector and comparator as its
* load) and the coil model. EN rises at 2 ns at band 0 and tail 15 (a fast start from the coil's
* noise); then three slots, each a static pair as the calibrated oscillator runs it:
*   40 to 150 ns band 0, tail c0;  150 to 260 ns band 8, tail c8;  260 to 370 ns band 15, tail c15.
* In each slot the frequency (20 periods) and the differential peak swing are read over its last
* 20 ns, the swing also over the 20 ns before (the drift says whether it had settled), and the band
* and tail codes are read back from B3..B0 and T3..T0. Each slot prints a line
*   check: band B tail T f_ghz F swing_v S drift_mv D
* with B and T as read back; the model bench compares them with the codes it asked for.
.include macro.spice
.param vdd=1.8
.param c0=8 c8=10 c15=12
.include fixture.spice
* bit k of code c, 0 or 1
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
* a rising tanh edge (10-90% in 66 ps) at t0: stimulus edges set no breakpoints
.func edge(t0) {0.5 * (1 + tanh((time - t0) / 30p))}
* Enable rises at 2 ns through 100 ohm (the logic's driver).
ben en0 0 v = {vdd} * edge(2.05n)
ren en0 en 100
* Tail bits: 15 from the start, then c0, c8, c15 at 40, 150 and 260 ns, through 100 ohm.
bt3 t3a 0 v = {vdd} * (1 + (bit(c0, 3) - 1) * edge(40.05n) + (bit(c8, 3) - bit(c0, 3)) * edge(150.05n) + (bit(c15, 3) - bit(c8, 3)) * edge(260.05n))
bt2 t2a 0 v = {vdd} * (1 + (bit(c0, 2) - 1) * edge(40.05n) + (bit(c8, 2) - bit(c0, 2)) * edge(150.05n) + (bit(c15, 2) - bit(c8, 2)) * edge(260.05n))
bt1 t1a 0 v = {vdd} * (1 + (bit(c0, 1) - 1) * edge(40.05n) + (bit(c8, 1) - bit(c0, 1)) * edge(150.05n) + (bit(c15, 1) - bit(c8, 1)) * edge(260.05n))
bt0 t0a 0 v = {vdd} * (1 + (bit(c0, 0) - 1) * edge(40.05n) + (bit(c8, 0) - bit(c0, 0)) * edge(150.05n) + (bit(c15, 0) - bit(c8, 0)) * edge(260.05n))
rt3 t3a t3 100
rt2 t2a t2 100
rt1 t1a t1 100
rt0 t0a t0 100
* Band bits: 0 until 150 ns, 8 (B3) until 260 ns, then 15, through 100 ohm.
bb3 b3a 0 v = {vdd} * edge(150.05n)
bb2 b2a 0 v = {vdd} * edge(260.05n)
bb1 b1a 0 v = {vdd} * edge(260.05n)
bb0 b0a 0 v = {vdd} * edge(260.05n)
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn) v(t3) v(t2) v(t1) v(t0) v(b3) v(b2) v(b1) v(b0) v(vdd)
.control
tran 5p 370n 0 5p
let vd = v(outp) - v(outn)
let half = v(vdd)[0] / 2
let k = 0
while k < 3
  let whi = 150n + k * 110n
  let wlo = whi - 20n
  let wpre = wlo - 20n
  meas tran ta when vd=0 rise=1 from=$&wlo
  meas tran tb when vd=0 rise=21 from=$&wlo
  meas tran vhi max vd from=$&wlo to=$&whi
  meas tran vlo min vd from=$&wlo to=$&whi
  meas tran phi max vd from=$&wpre to=$&wlo
  meas tran plo min vd from=$&wpre to=$&wlo
  meas tran r3 avg v(t3) from=$&wlo to=$&whi
  meas tran r2 avg v(t2) from=$&wlo to=$&whi
  meas tran r1 avg v(t1) from=$&wlo to=$&whi
  meas tran r0 avg v(t0) from=$&wlo to=$&whi
  meas tran q3 avg v(b3) from=$&wlo to=$&whi
  meas tran q2 avg v(b2) from=$&wlo to=$&whi
  meas tran q1 avg v(b1) from=$&wlo to=$&whi
  meas tran q0 avg v(b0) from=$&wlo to=$&whi
  let tail = 8 * (r3 gt half) + 4 * (r2 gt half) + 2 * (r1 gt half) + (r0 gt half)
  let band = 8 * (q3 gt half) + 4 * (q2 gt half) + 2 * (q1 gt half) + (q0 gt half)
  let fk = 20 / (tb - ta) / 1e9
  let sk = (vhi - vlo) / 2
  let dk = (sk - (phi - plo) / 2) * 1e3
  echo "check: band $&band tail $&tail f_ghz $&fk swing_v $&sk drift_mv $&dk"
  let k = k + 1
end
.endc
.end
