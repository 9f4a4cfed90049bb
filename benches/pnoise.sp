* pnoise: Leeson ESTIMATE of phase noise at 1 MHz offset, band code 8, tail code 12
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise, labelled as one:
*   1. transient (40 ns from the coil's noise): carrier frequency f0 and differential peak swing A;
*   2. the coil's branch is opened and a 60 ohm differential load makes the core stable at its
*      operating point (EN high, symmetric); .noise gives the core's output noise with that load made noiseless
*      (noisy=0), and an AC current injection gives the impedance |Z| at f0, so the core's noise
*      current is Si = Sv / |Z|^2;
*   3. the tank's own noise current is 4kT/Rp with Rp = (2 pi f0 L)^2 / Rs of the coil model, and
*      F = 1 + Si / (4kT/Rp); the carrier power in the tank is Ps = A^2 / (2 Rp);
*   4. Leeson: L(df) = 10 log10( 2 F k T / Ps * (f0 / (2 Q df))^2 ), Q = 10, df = 1 MHz.
* It leaves out the cyclostationary shaping and the up-conversion of 1/f noise.
.include macro.spice
.param vdd=1.8
.include fixture.spice
* EN high from the start: the noise run needs it in its operating point
ven en0 0 {vdd}
ren en0 en 100
* tail code 12 (T3 T2, about where calibration lands at typical), band code 8 (B3)
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 0 t1 100
rt0 0 t0 100
rb3 hi0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
* the coil in series with a link: 1 mohm for the transient, opened (1 Tohm) for the noise run
xcoil outp outnc pewlc_coil
rlink outnc outn 1m noisy=0
* the differential load: absent (1 Gohm) in the transient, 60 ohm in the noise run; noiseless
rload outp outn 1e9 noisy=0
* AC current probe for |Z| and the temperature, read by the control block
iprobe outn outp dc 0 ac 1
btemp tk 0 v = temper + 273.15
rtk tk 0 1k
.save v(outp) v(outn) v(tk)
.control
let res = vector(4)
tran 5p 40n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 from=25n
meas tran tb when vd=0 rise=31 from=25n
meas tran vhi max vd from=25n to=40n
meas tran vlo min vd from=25n to=40n
let res[0] = 30 / (tb - ta)
let res[1] = (vhi - vlo) / 2
let res[2] = v(tk)[0]
save all
alter rlink resistance = 1e12
alter rload resistance = 60
let f1 = res[0] * 0.999
let f2 = res[0] * 1.001
ac lin 3 $&f1 $&f2
let zmag = mag(v(outp) - v(outn))
let res[3] = zmag[1]
let f1 = res[0] * 0.999
let f2 = res[0] * 1.001
noise v(outp,outn) iprobe lin 3 $&f1 $&f2
setplot noise1
let sv = onoise_spectrum[1]^2
let f0 = res[0]
let amp = res[1]
let kt = 1.380649e-23 * res[2]
let rp = (2 * 3.14159265 * f0 * 2e-9)^2 / 3.08
let si = sv / res[3]^2
let noise_factor = 1 + si * rp / (4 * kt)
let ps = amp^2 / (2 * rp)
let pn_1mhz_dbc = 10 * log10(2 * noise_factor * kt / ps * (f0 / (2 * 10 * 1e6))^2)
let f0_ghz = f0 / 1e9
let swing_v = amp
print f0_ghz swing_v noise_factor pn_1mhz_dbc
echo "pn_1mhz_dbc is a Leeson ESTIMATE from .noise device noise and the coil's loss"
.endc
.end
