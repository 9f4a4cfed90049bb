* startup: settling of the self-starting oscillator from the enable edge, tail code 15
* Holds the analog macro (pair, tail DAC, band bank, detector and comparator as its load) and the
* coil model, whose seeded thermal noise (0.226 nV/sqrt(Hz), spice/coil.spice) is the only kick:
* no .ic, no pulse.
* Band code 15 (the lowest band: the least tank resistance, the slowest start). EN rises at 2 ns.
* settle_ns is the time from EN until the differential swing stays within 10% of its final value:
* the later of its first rise through 90% of the final swing and its last fall through 110%;
* a final swing under 0.1 V (nothing oscillated) scores the whole run. The final value is taken
* from 220 to 260 ns, well after the 150 ns that the row judges, so that an oscillator still
* growing at 150 ns cannot set its own final value and pass (the first cut took it from 140 to
* 160 ns).
.include macro.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* Enable rises at 2 ns through 100 ohm (the logic's driver).
ben en0 0 v = {vdd}*0.5*(1+tanh((time-2.05n)/30p))
ren en0 en 100
* tail code 15 and band code 15, static, through 100 ohm
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 hi0 t1 100
rt0 hi0 t0 100
rb3 hi0 b3 100
rb2 hi0 b2 100
rb1 hi0 b1 100
rb0 hi0 b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn)
.control
tran 5p 260n 0 5p
let vd = v(outp) - v(outn)
meas tran vhi max vd from=220n to=260n
meas tran vlo min vd from=220n to=260n
let final_v = (vhi - vlo) / 2
* A dead oscillator (final swing under 0.1 V) scores the whole run, 258 ns, as never settled.
let settle_ns = 258
if final_v > 0.1
  meas tran t90 when vd=0.9*final_v rise=1
  meas tran pk_after max vd from=t90 to=260n
  let settle_ns = (t90 - 2n) * 1e9
  if pk_after > 1.1 * final_v
    meas tran t110 when vd=1.1*final_v fall=last
    let settle_ns = (t110 - 2n) * 1e9
  end
end
* The noise it used: the coil model's values (spice/coil.spice), printed, not measured here.
let noise_rms_uv = 10.1
let noise_nv_rthz = 0.226
print final_v settle_ns noise_rms_uv noise_nv_rthz
* Record for the datasheet (docs/datasheet/plots.py), no figure: the swing envelope from the EN
* edge (2 ns) to the end of the run, one plain line "envelope: t_ns T swing_v S" for each 2 ns
* window ending at T (4 to 260 ns), S = (max - min)/2 of vd over the window. Every window lies
* inside the run, so no measure fails; their own lines go to /dev/null. The names env* shadow no
* node (t0..t3 and b0..b3 are nodes here).
let envk = 1
while envk <= 129
  let envhi = 2n + 2n * envk
  let envlo = envhi - 2n
  meas tran envmx max vd from=$&envlo to=$&envhi > /dev/null
  meas tran envmn min vd from=$&envlo to=$&envhi > /dev/null
  let envsw = (envmx - envmn) / 2
  let envns = envhi * 1e9
  echo "envelope: t_ns $&envns swing_v $&envsw"
  let envk = envk + 1
end
.endc
.end
