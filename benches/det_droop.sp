pewlc det_droop: detector fall after a swing step

* swing steps between the calibrated window's edges (differential peak)
.param ahi = 1.4
.param alo = 0.8
.param vcm = 0.9
.param fr = 2.45e9
* step after a whole number of periods, so the second sources cancel part of the first in phase
.param tstep = {98/fr}

* supply, IBIAS, VREFP and VREFN
.include fixture.spice
* NBIAS from the drawn DAC (make extracted), the comparator as the next stage
.include ../build/merged/pewlc_dac.spice
.include ../build/xschem/pewlc_cmp.spice
VSS vss 0 0

* bias: every DAC bit off, NBIAS from its reference diode
XDAC vdd ibias nbias vss vss vss vss vss vdd vss pewlc_dac

* tank: 2.45 GHz behind 150 ohm a side
VP1 sp1 0 dc {vcm} sin({vcm} {ahi/2} {fr} 0 0 0)
VP2 sp sp1 dc 0 sin(0 {-(ahi-alo)/2} {fr} {tstep} 0 0)
VN1 sn1 0 dc {vcm} sin({vcm} {-ahi/2} {fr} 0 0 0)
VN2 sn sn1 dc 0 sin(0 {(ahi-alo)/2} {fr} {tstep} 0 0)
RSP sp outp 150
RSN sn outn 150

XDET outp outn vrefp vrefn nbias det rep vdd vss pewlc_det

* comparator idle, strobe held low
RST strobe 0 100
XCMP det rep strobe q vdd vss pewlc_cmp
CQ q 0 5f

.save v(det) v(rep) v(outp) v(outn) v(xdet.gp) v(xdet.gn) v(nbias)

.control
set num_threads=1
echo "det_droop: transient 160 ns, step at 40 ns"
tran 10p 160n

* swing and coupling ratio
let vd = v(outp) - v(outn)
let vg = v(xdet.gp) - v(xdet.gn)
meas tran pk rms vd from=20n to=39.591836n
meas tran gpk rms vg from=20n to=39.591836n
meas tran pkl rms vd from=140n to=159.591836n
let swing_hi_mv = 1000 * pk * sqrt(2)
let swing_lo_mv = 1000 * pkl * sqrt(2)
let ratio_a = gpk / pk

* levels, droop 1 to 4 ns after the step, settling
meas tran dhi avg v(det) from=35.918367n to=39.591836n
meas tran rep avg v(rep) from=35.918367n to=39.591836n
meas tran dlo avg v(det) from=150.612245n to=159.591836n
meas tran d1 find v(det) at=41n
meas tran d2 find v(det) at=44n
let droop_mv_ns = 1000 * (d1 - d2) / 3
let vset = dlo + 0.003
meas tran tset when v(det)=$&vset fall=1 td=40n
let settle_ns = (tset - 40e-9) * 1e9
let det_drop_mv = 1000 * (dhi - dlo)
let det_rep_mv = 1000 * (dhi - rep)
let nbias_v = v(nbias)[length(v(nbias)) - 1]

echo "swing_hi_mv = $&swing_hi_mv"
echo "swing_lo_mv = $&swing_lo_mv"
echo "ratio_a = $&ratio_a"
echo "det_hi_v = $&dhi"
echo "det_lo_v = $&dlo"
echo "rep_v = $&rep"
echo "det_rep_mv = $&det_rep_mv"
echo "det_drop_mv = $&det_drop_mv"
echo "droop_mv_ns = $&droop_mv_ns"
echo "settle_ns = $&settle_ns"
echo "nbias_v = $&nbias_v"
.endc
.end
