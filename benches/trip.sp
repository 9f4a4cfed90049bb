* trip: the detector and comparator's trip point on the tank's own swing
.include macro.spice
.param vdd=1.8
.include fixture.spice

* enable at 2 ns through 100 ohm
ben en0 0 v = {vdd}*0.5*(1+tanh((time-2.05n)/30p))
ren en0 en 100

* tail code 12 and band code 15, static, through 100 ohm
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 t1 0 100
rt0 t0 0 100
rb3 hi0 b3 100
rb2 hi0 b2 100
rb1 hi0 b1 100
rb0 hi0 b0 100

* strobe: 3 ns high every 6 ns from 196 ns, through 100 ohm
vst st0 0 pulse(0 {vdd} 196n 100p 100p 2.9n 6n)
rst st0 strobe 100

* IBIAS ramp: gramp adds 10 uA a volt of nramp, charged by iramp once alter starts it
iramp 0 nramp dc 0
cramp nramp 0 1p
rramp nramp 0 1g
gramp vdd ibias nramp 0 10u

xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn) v(cmpq) v(xdut.det) v(xdut.rep) v(vsup)

.control
set num_threads=1

* hold A: tail code 12 at 50 uA, settled by 120 ns
stop when time > 120n
tran 10p 316n 0 20p
let vd = v(outp) - v(outn)
let dr = v(xdut.det) - v(xdut.rep)
meas tran vsupply find v(vsup) at=119n
let half = vsupply / 2
meas tran smax max vd from=110n to=120n
meas tran smin min vd from=110n to=120n
meas tran drv avg dr from=110n to=120n
let swing_a = (smax - smin) / 2
let dr_a = drv

* hold B: IBIAS set where DET - REP should settle at -40 mV (about 6 mV a microampere), at least
* 2 uA from hold A, settled by 190 ns
let ib = 50u - (dr_a + 40m) / 6k
if ib < 50u
  if ib > 48u
    let ib = 48u
  end
else
  if ib < 52u
    let ib = 52u
  end
end
alter ibias dc = $&ib
delete all
stop when time > 190n
resume
let vd = v(outp) - v(outn)
let dr = v(xdut.det) - v(xdut.rep)
meas tran smax max vd from=180n to=190n
meas tran smin min vd from=180n to=190n
meas tran drv avg dr from=180n to=190n
let swing_b = (smax - smin) / 2
let dr_b = drv
let ia_ua = 50
let ib_ua = ib * 1e6
let mva = 1000 * dr_a
let mvb = 1000 * dr_b
echo "hold A ibias_ua $&ia_ua swing_v $&swing_a det_rep_mv $&mva"
echo "hold B ibias_ua $&ib_ua swing_v $&swing_b det_rep_mv $&mvb"

* ramp: IBIAS rises from hold B so that DET - REP would climb 90 mV in 120 ns on the settled line
let per_amp = (dr_a - dr_b) / (50u - ib)
let rise_ua = 1e6 * 90m / per_amp
let iramp_a = 1p * 0.1 * rise_ua / 120n
alter iramp dc = $&iramp_a
delete all
resume

* bracket the comparator's threshold by DET - REP at each strobe's rise
let dlo = -1
let dhi = 1
let k = 0
let nstrobe = 20
let dr = v(xdut.det) - v(xdut.rep)
while k < nstrobe
  let trise = 196n + 6n * k
  let tend = trise + 0.44n
  let tq = trise + 5.9n
  meas tran drk avg dr from=$&trise to=$&tend
  meas tran qv find v(cmpq) at=$&tq
  let det_rep_mv = drk * 1e3
  echo "strobe $&k det_rep_mv $&det_rep_mv q $&qv"
  if qv > half
    if drk < dhi
      let dhi = drk
    end
  else
    if drk > dlo
      let dlo = drk
    end
  end
  let k = k + 1
end

* read the trip point off the settled line of holds A and B at the comparator's threshold
let slope = (dr_a - dr_b) / (swing_a - swing_b)
if dhi < 1
  if dlo > -1
    let threshold = (dlo + dhi) / 2
    let trip_abs_mv = 1000 * (swing_b + (threshold - dr_b) / slope)
    let trip_mv = trip_abs_mv - 1100
    let trip_cmp_mv = 1000 * threshold
    let trip_res_mv = 1000 * abs(dhi - dlo) / slope
    let trip_slope = slope
    echo "trip_mv = $&trip_mv"
    echo "trip_abs_mv = $&trip_abs_mv"
    echo "trip_cmp_mv = $&trip_cmp_mv"
    echo "trip_res_mv = $&trip_res_mv"
    echo "trip_slope = $&trip_slope"
  end
end
.endc
.end
