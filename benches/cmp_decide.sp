pewlc cmp_decide: comparator decision time at 1 mV overdrive
.param od = 1m
.param vcm = 0.335
.param pol = 1

* supply
VDD vdd 0 {vdd}

* inputs at the detector's level, through 1 kohm onto the hold capacitors
VIP ip0 0 pwl(0 {vcm - pol*od/2} 20n {vcm - pol*od/2} 20.1n {vcm + pol*od/2})
VIN in0 0 pwl(0 {vcm + pol*od/2} 20n {vcm + pol*od/2} 20.1n {vcm - pol*od/2})
RIP ip0 inp 1k
RIN in0 inn 1k
CIP inp 0 2.4p
CIN inn 0 2.4p

* strobe from a logic output: 100 ohm, 100 ps edges
VST st0 0 pulse(0 {vdd} 10n 100p 100p 4.9n 20n)
RST st0 strobe 100

XCMP inp inn strobe q vdd 0 pewlc_cmp
* Q's load: one logic input and its wire
CQ q 0 5f
.save v(q) v(strobe) v(vdd)

.control
set num_threads=1
let worst = 0
* the detector's range of DET and REP, both polarities
foreach v 0.29 0.335 0.38
  foreach s 1 -1
    alterparam vcm = $v
    alterparam pol = $s
    reset
    tran 10p 37n
    meas tran q1 find v(q) at=19n
    meas tran q2 find v(q) at=36n
    let hv = v(vdd)[0] / 2
    meas tran ts when v(strobe)=$&hv rise=2
    meas tran tq when v(q)=$&hv cross=last
    * Q must flip at the second strobe, the right way; a wrong or missing decision reads 99 ns
    let td = 99
    if ($s * (q2 - q1)) > (1.2 * hv)
      let td = (tq - ts) * 1e9
    end
    echo "vcm $v pol $s tdec_ns $&td"
    if td > worst
      let worst = td
    end
  end
end
echo "tdec_ns = $&worst"
.endc
.end
