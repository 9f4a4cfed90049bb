* pewlc_vco model test 2: differential peak swing at (band, tail) = (3,10), (12,3), (1,10), (10,5)
* Instance N<b>_<t> has band code b and tail code t tied to vdd or 0.
* EN is high from the operating point on, so the swing is settled from t = 0; read over 5 to 10 ns.
* Prints hi<b>_<t> and lo<b>_<t> (max and min of d<b>_<t> = V(OUTP) - V(OUTN)), and cmhi<b>_<t> and
* cmlo<b>_<t> (max and min of s<b>_<t> = V(OUTP) + V(OUTN), twice the common mode).
.include card.inc
vdd vdd 0 1.8
*       OUTP   OUTN    B3  B2  B1  B0   T3  T2  T1  T0   EN  VDD VSS
N3_10   p3_10  m3_10   0   0   vdd vdd  vdd 0   vdd 0    vdd vdd 0   vco
N12_3   p12_3  m12_3   vdd vdd 0   0    0   0   vdd vdd  vdd vdd 0   vco
N1_10   p1_10  m1_10   0   0   0   vdd  vdd 0   vdd 0    vdd vdd 0   vco
N10_5   p10_5  m10_5   vdd 0   vdd 0    0   vdd 0   vdd  vdd vdd 0   vco
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
tran 5p 10n
let d3_10 = v(p3_10) - v(m3_10)
let s3_10 = v(p3_10) + v(m3_10)
let d12_3 = v(p12_3) - v(m12_3)
let s12_3 = v(p12_3) + v(m12_3)
let d1_10 = v(p1_10) - v(m1_10)
let s1_10 = v(p1_10) + v(m1_10)
let d10_5 = v(p10_5) - v(m10_5)
let s10_5 = v(p10_5) + v(m10_5)
meas tran hi3_10 max d3_10 from=5n to=10n
meas tran lo3_10 min d3_10 from=5n to=10n
meas tran hi12_3 max d12_3 from=5n to=10n
meas tran lo12_3 min d12_3 from=5n to=10n
meas tran hi1_10 max d1_10 from=5n to=10n
meas tran lo1_10 min d1_10 from=5n to=10n
meas tran hi10_5 max d10_5 from=5n to=10n
meas tran lo10_5 min d10_5 from=5n to=10n
meas tran cmhi3_10 max s3_10 from=5n to=10n
meas tran cmlo3_10 min s3_10 from=5n to=10n
meas tran cmhi12_3 max s12_3 from=5n to=10n
meas tran cmlo12_3 min s12_3 from=5n to=10n
meas tran cmhi1_10 max s1_10 from=5n to=10n
meas tran cmlo1_10 min s1_10 from=5n to=10n
meas tran cmhi10_5 max s10_5 from=5n to=10n
meas tran cmlo10_5 min s10_5 from=5n to=10n
.endc
.end
