* band: the sixteen band frequencies of the core at tail code 8, stepped in one run
* Holds the analog macro (pewlc_xcp, pewlc_dac, pewlc_bank, with the detector and comparator
* as its load) and the coil model; tail code 8, comparator idle (STROBE low).
* The oscillator starts from the coil's noise in band 0 (60 ns), then the band code steps every
* 20 ns as a running VCO's would; each band's frequency is counted over the last 10 ns of its slot.
* Prints f_top_ghz (band 0), f_bottom_ghz (band 15), step_min_mhz and step_max_mhz
* (adjacent steps f(b) - f(b+1); a negative step is an inversion), and each band's frequency.
.include ../spice/pewlc.spice
.include ../spice/coil.spice
.param vdd=1.8 vrefp=1.15 vrefn=0.7
* Supply through 0.1 ohm of package and grid resistance, with 100 pF of on-chip decoupling.
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.1
cdec  vdd 0 100p
* Bias current from the reference block: 50 uA with 1 Mohm of output resistance.
ibias vdd ibias 50u
ribias vdd ibias 1meg
* References from the bench through 1 kohm with 10 pF of filtering.
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 1k
crp vrefp 0 10p
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 1k
crn vrefn 0 10p
* Enable rises at 2 ns with a 100 ps edge through 100 ohm (the logic's driver).
ven en0 0 pwl(0 0 2n 0 2.1n {vdd})
ren en0 en 100
* Tail code 8 (T3 high), static, through 100 ohm.
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* Band code steps 0, 1, ..., 15 in one run: band b from 60 + 20 b ns, 100 ps edges, through 100 ohm.
vb3 b3a 0 pwl(0 0 220n 0 220.1n {vdd})
vb2 b2a 0 pwl(0 0 140n 0 140.1n {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd})
vb1 b1a 0 pwl(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0 180n 0 180.1n {vdd} 220n {vdd} 220.1n 0 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd})
vb0 b0a 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 320n 0 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd})
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100
vst strobe 0 0
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn)
.control
let f = vector(16)
let amp = vector(16)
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
  let amp[b] = (vhi - vlo) / 2
  let b = b + 1
end
let f_ghz = f / 1e9
print f_ghz amp
let steps = f[0,14] - f[1,15]
let f_top_ghz = f[0] / 1e9
let f_bottom_ghz = f[15] / 1e9
let step_min_mhz = vecmin(steps) / 1e6
let step_max_mhz = vecmax(steps) / 1e6
let swing_min_v = vecmin(amp)
print f_top_ghz f_bottom_ghz step_min_mhz step_max_mhz swing_min_v
.endc
.end
