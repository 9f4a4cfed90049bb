* pewlc_vco model test 4: operating point, EN high (N1) and EN low (N2), VDD 1.62 V; phase at 100 ns
* N1: band 10, tail 5 (swing a(0.92 * 5) = 0.548 V), EN high; N2: band 5, tail 10, EN low.
* The log must show neither a singular matrix nor gmin or source stepping nor "Transient op".
* Prints, from .op: p1op, m1op, p2op, m2op (the outputs), ph1op, amp1op, ph2op, amp2op (the
* internal nodes); from the transient's own operating point (t = 0): p1tr, m1tr, p2tr, m2tr;
* at the end (100 ns): fph1 = phase / (2 pi t) of N1 in Hz, with 15 digits.
.include card.inc
vdd vdd 0 1.62
*    OUTP OUTN  B3  B2  B1  B0   T3  T2  T1  T0   EN  VDD VSS
N1   p1   m1    vdd 0   vdd 0    0   vdd 0   vdd  vdd vdd 0   vco
N2   p2   m2    0   vdd 0   vdd  vdd 0   vdd 0    0   vdd 0   vco
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
set numdgt=15
op
let p1op = v(p1)
let m1op = v(m1)
let p2op = v(p2)
let m2op = v(m2)
let ph1op = v(n1#phi)
let amp1op = v(n1#amp)
let ph2op = v(n2#phi)
let amp2op = v(n2#amp)
print p1op m1op p2op m2op ph1op amp1op ph2op amp2op
tran 5p 100n
let p1tr = v(p1)[0]
let m1tr = v(m1)[0]
let p2tr = v(p2)[0]
let m2tr = v(m2)[0]
let last = length(time) - 1
let fph1 = v(n1#phi)[last] / (2 * pi * time[last])
print p1tr m1tr p2tr m2tr fph1
.endc
.end
