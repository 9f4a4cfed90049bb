pewlc trip_cmp: comparator decision time at 1 mV overdrive and input range, pewlc_cmp alone
* Plain ngspice deck in the signoff style (models, temperature, vdd and the cell come from the tool;
* not yet listed in signoff/pewlc.toml). The inputs come from bench sources through 1 kohm onto
* 2.4 pF, the detector's hold capacitors (2.4 ns, settled before each strobe). STROBE: pulses with 100 ps
* edges through 100 ohm. Q loaded by 5 fF. Per common-mode level vcm (0 to 0.90 V):
* strobe 1 at 10 ns with INP - INN = -od (Q goes low), strobe 2 at 30 ns with +od (Q must go high);
* then the mirror case. The decision time is from the strobe's 50% to Q's 50%.
* Figures: cmp_range_lo_v and cmp_range_hi_v (lowest and highest vcm, on a 50 mV grid, at which
* both decisions are right and within 5 ns), and cmp_x_min_v, the lowest voltage of the input
* pair's drains X1 and X2 over every run (at the strobe their reset switches' drain junctions
* would forward-bias below about -0.5 V; the delayed reset clock CKBD keeps them near VSS).
.param od = 1m
.param vcm = 0.45
.param pol = 1
VDD vdd 0 {vdd}
VIP ip0 0 pwl(0 {vcm - pol*od/2} 20n {vcm - pol*od/2} 20.1n {vcm + pol*od/2})
VIN in0 0 pwl(0 {vcm + pol*od/2} 20n {vcm + pol*od/2} 20.1n {vcm - pol*od/2})
RIP ip0 inp 1k
RIN in0 inn 1k
CIP inp 0 2.4p
CIN inn 0 2.4p
VST st0 0 pulse(0 {vdd} 10n 100p 100p 4.9n 20n)
RST st0 strobe 100
XCMP inp inn strobe q vdd 0 pewlc_cmp
CQ q 0 5f
.save v(q) v(strobe) v(vdd) v(xcmp.x1) v(xcmp.x2)
.control
set num_threads=1
let vlist = vector(19) * 0.05
let n = 0
let lo = 9
let hi = -9
let worst = 0
let tnom = 0
let xmin = 9
while n < 19
  let v = vlist[n]
  let ok = 1
  let tw = 0
  foreach s 1 -1
    alterparam vcm = $&v
    alterparam pol = $s
    reset
    tran 10p 37n
    meas tran q1 find v(q) at=19n
    meas tran q2 find v(q) at=36n
    let hv = v(vdd)[0] / 2
    meas tran ts when v(strobe)=$&hv rise=2
    meas tran tq when v(q)=$&hv cross=last
    meas tran x1lo min v(xcmp.x1)
    meas tran x2lo min v(xcmp.x2)
    if x1lo < xmin
      let xmin = x1lo
    end
    if x2lo < xmin
      let xmin = x2lo
    end
    let okq = 0
    if ($s * (q2 - q1)) > (1.2 * hv)
      let okq = 1
    end
    let td = 99
    if okq = 1
      let td = (tq - ts) * 1e9
    end
    if td > tw
      let tw = td
    end
  end
  echo "vcm $&v tdec_ns $&tw"
  if tw < 5
    if v < lo
      let lo = v
    end
    if v > hi
      let hi = v
    end
  end
  let n = n + 1
end
echo "cmp_range_lo_v = $&lo"
echo "cmp_range_hi_v = $&hi"
echo "cmp_x_min_v = $&xmin"
.endc
.end
