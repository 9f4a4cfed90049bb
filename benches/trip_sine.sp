* trip_sine: the detector and comparator's trip point on a pure sine

.param ad = 1.1
.param vcm = 0.9
.param fr = 2.45e9
.param toff = {140/fr}

* supply, IBIAS and the references VREFP, VREFN: the benches' common fixture
.include fixture.spice
VSS vss 0 0

* bias: IBIAS 50 uA (fixture) into the DAC's reference diode; DAC bits off (EN low), TAIL at VDD
XDAC vdd ibias nbias vss vss vss vss vss vdd vss pewlc_dac

* the tank: two sine sources a side, the second cancels the first from toff on
VP1 sp1 0 dc {vcm} sin({vcm} {ad/2} {fr} 0 0 0)
VP2 sp sp1 dc 0 sin(0 {-ad/2} {fr} {toff} 0 0)
VN1 sn1 0 dc {vcm} sin({vcm} {-ad/2} {fr} 0 0 0)
VN2 sn sn1 dc 0 sin(0 {ad/2} {fr} {toff} 0 0)
RSP sp outp 150
RSN sn outn 150

* strobe
VST st0 0 pulse(0 {vdd} 50n 100p 100p 4.9n 1u)
RST st0 strobe 100

XDET outp outn vrefp vrefn nbias det rep vdd vss pewlc_det
XCMP det rep strobe q vdd vss pewlc_cmp
CQ q 0 5f

.save v(det) v(rep) v(q) v(outp) v(outn) v(xdet.gp) v(xdet.gn)

.control
set num_threads=1
let lo = 0.70
let hi = 1.50
let k = 0
let nstep = 9
while k < nstep
  let mid = (lo + hi) / 2
  alterparam ad = $&mid
  reset
  op
  let vf = @m.xdet.xmr1.msky130_fd_pr__nfet_01v8[vth]
  let vc = @m.xcmp.xm1.msky130_fd_pr__pfet_01v8[vth]
  set vfs = "$&vf"
  set vcs = "$&vc"
  if k = 0
    set vf0s = "$&vf"
    set vc0s = "$&vc"
  end
  tran 10p 63n
  meas tran qv find v(q) at=56n
  let dd = v(det) - v(rep)
  meas tran dq find dd at=49.9n
  echo "step $&k amp $&mid q $&qv det-rep $&dq vth $vfs $vcs"
  if qv > 0.8
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let vd = v(outp) - v(outn)
let vg = v(xdet.gp) - v(xdet.gn)
meas tran pk rms vd from=29.591836n to=49.591836n
meas tran gpk rms vg from=29.591836n to=49.591836n
let ratio = pk * sqrt(2) / mid
let trip_abs_mv = 1000 * ratio * (lo + hi) / 2
let trip_mv = trip_abs_mv - 1100
let trip_ratio_a = gpk / pk
let trip_vth_drift_uv = 1e6 * (abs($vfs - $vf0s) + abs($vcs - $vc0s))
meas tran db avg v(det) from=48.7755n to=49.5918n
meas tran da avg v(det) from=50.6n to=51.4163n
meas tran rb avg v(rep) from=48.7755n to=49.5918n
meas tran ra avg v(rep) from=50.6n to=51.4163n
meas tran dmax max v(det) from=48.7755n to=49.5918n
meas tran dmin min v(det) from=48.7755n to=49.5918n
meas tran d1 find v(det) at=58.2n
meas tran d2 find v(det) at=61.2n
let trip_kick_det_mv = 1000 * (da - db)
let trip_kick_rep_mv = 1000 * (ra - rb)
let trip_ripple_mv = 1000 * (dmax - dmin)
let trip_droop_mv_ns = 1000 * (d1 - d2) / 3
let trip_det_v = db
let trip_rep_v = rb
echo "trip_mv = $&trip_mv"
echo "trip_abs_mv = $&trip_abs_mv"
echo "trip_vth_drift_uv = $&trip_vth_drift_uv"
echo "trip_kick_det_mv = $&trip_kick_det_mv"
echo "trip_kick_rep_mv = $&trip_kick_rep_mv"
echo "trip_ripple_mv = $&trip_ripple_mv"
echo "trip_droop_mv_ns = $&trip_droop_mv_ns"
echo "trip_ratio_a = $&trip_ratio_a"
echo "trip_det_v = $&trip_det_v"
echo "trip_rep_v = $&trip_rep_v"
echo "vth first and last: follower MR1 $vf0s $vfs, comparator M1 $vc0s $vcs"
.endc
.end
