* whole_measure: the measurements of the whole-circuit benches after one calibration (whole,
* whole_b0, whole_b15): code, done_ns, swing_v (differential peak, 940 to 1000 ns), freq_ghz (100
* periods from 940 ns), power_mw (supply and bias current from VDD over 940 to 1000 ns, the strobe
* stopped; the logic's power is not in it: the FSM is simulated in Icarus, and its power is the
* flow's estimate, stated apart).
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
* Records for the datasheet (docs/datasheet/plots.py), no figures: plain lines after the figures.
* One "trial: k K t_ns T tail C swing_v S det_rep_v D cmpq_v Q cmp B tail_after A" line for each
* strobe k: T its rise (v(strobe) through half the supply, counted from 31 ns, after the reset's
* release), C the tail code read from T3..T0 at T, S the differential peak swing over the 10 ns
* before T, D = v(xdut.det) - v(xdut.rep) at T, Q = v(cmpq) 1 ns after the strobe's fall (the
* latch holds it while STROBE is low; B = 1 when above half the supply: swing over the threshold,
* the bit is dropped), A the code 2 ns after that fall (the next trial's, or the result).
* The strobes are counted first from the time STROBE spends high (20 ns each), so that no measure
* looks for a crossing that is not there; every window lies inside the run; the measures' own
* lines go to /dev/null. The names rq* shadow no node.
let rqhigh = v(strobe) gt half
meas tran rqhtime integ rqhigh from=31n to=1000n > /dev/null
let rqn = floor(rqhtime / 20n + 0.25)
let rqdr = v(xdut.det) - v(xdut.rep)
let rqk = 1
while rqk <= rqn
  meas tran rqton when v(strobe)=$&half rise=$&rqk from=31n > /dev/null
  meas tran rqtoff when v(strobe)=$&half fall=$&rqk from=31n > /dev/null
  let rqwlo = rqton - 10n
  meas tran rqmx max vd from=$&rqwlo to=$&rqton > /dev/null
  meas tran rqmn min vd from=$&rqwlo to=$&rqton > /dev/null
  meas tran rqb3 find v(t3) at=$&rqton > /dev/null
  meas tran rqb2 find v(t2) at=$&rqton > /dev/null
  meas tran rqb1 find v(t1) at=$&rqton > /dev/null
  meas tran rqb0 find v(t0) at=$&rqton > /dev/null
  let rqcode = 8 * (rqb3 gt half) + 4 * (rqb2 gt half) + 2 * (rqb1 gt half) + (rqb0 gt half)
  meas tran rqdet find rqdr at=$&rqton > /dev/null
  let rqtq = rqtoff + 1n
  meas tran rqq find v(cmpq) at=$&rqtq > /dev/null
  let rqbit = rqq gt half
  let rqta = rqtoff + 2n
  meas tran rqb3 find v(t3) at=$&rqta > /dev/null
  meas tran rqb2 find v(t2) at=$&rqta > /dev/null
  meas tran rqb1 find v(t1) at=$&rqta > /dev/null
  meas tran rqb0 find v(t0) at=$&rqta > /dev/null
  let rqafter = 8 * (rqb3 gt half) + 4 * (rqb2 gt half) + 2 * (rqb1 gt half) + (rqb0 gt half)
  let rqsw = (rqmx - rqmn) / 2
  let rqns = rqton * 1e9
  echo "trial: k $&rqk t_ns $&rqns tail $&rqcode swing_v $&rqsw det_rep_v $&rqdet cmpq_v $&rqq cmp $&rqbit tail_after $&rqafter"
  let rqk = rqk + 1
end
* A coarse envelope over the whole run: one "traj: t_ns T swing_v S tail C" line for each 10 ns
* window ending at T (10 to 1000 ns), S = (max - min)/2 of vd over the window, C the code at T.
let rqj = 1
while rqj <= 100
  let rqhi = 10n * rqj
  let rqlo = rqhi - 10n
  meas tran rqmx max vd from=$&rqlo to=$&rqhi > /dev/null
  meas tran rqmn min vd from=$&rqlo to=$&rqhi > /dev/null
  meas tran rqb3 find v(t3) at=$&rqhi > /dev/null
  meas tran rqb2 find v(t2) at=$&rqhi > /dev/null
  meas tran rqb1 find v(t1) at=$&rqhi > /dev/null
  meas tran rqb0 find v(t0) at=$&rqhi > /dev/null
  let rqcode = 8 * (rqb3 gt half) + 4 * (rqb2 gt half) + 2 * (rqb1 gt half) + (rqb0 gt half)
  let rqsw = (rqmx - rqmn) / 2
  let rqns = rqhi * 1e9
  echo "traj: t_ns $&rqns swing_v $&rqsw tail $&rqcode"
  let rqj = rqj + 1
end
.endc
