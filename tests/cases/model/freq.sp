* pewlc_vco model test 1: frequency at band codes 0, 3, 5, 8, 15 (EN high, 1.8 V), 25 periods
* Each instance N<b> has its band code B3..B0 and an unrelated tail code T3..T0 tied to vdd or 0;
* d<b> is V(OUTP) - V(OUTN). Prints ta<b> and tb<b>: the 2nd and the 27th rising zero crossing.
.include card.inc
vdd vdd 0 1.8
*    OUTP OUTN  B3  B2  B1  B0   T3  T2  T1  T0   EN  VDD VSS
N0   p0   m0    0   0   0   0    vdd 0   0   vdd  vdd vdd 0   vco
N3   p3   m3    0   0   vdd vdd  0   vdd vdd 0    vdd vdd 0   vco
N5   p5   m5    0   vdd 0   vdd  vdd vdd 0   0    vdd vdd 0   vco
N8   p8   m8    vdd 0   0   0    0   0   vdd 0    vdd vdd 0   vco
N15  p15  m15   vdd vdd vdd vdd  0   vdd 0   0    vdd vdd 0   vco
e0  d0  0 p0  m0  1
e3  d3  0 p3  m3  1
e5  d5  0 p5  m5  1
e8  d8  0 p8  m8  1
e15 d15 0 p15 m15 1
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
tran 5p 13n
meas tran ta0 when v(d0)=0 rise=2
meas tran tb0 when v(d0)=0 rise=27
meas tran ta3 when v(d3)=0 rise=2
meas tran tb3 when v(d3)=0 rise=27
meas tran ta5 when v(d5)=0 rise=2
meas tran tb5 when v(d5)=0 rise=27
meas tran ta8 when v(d8)=0 rise=2
meas tran tb8 when v(d8)=0 rise=27
meas tran ta15 when v(d15)=0 rise=2
meas tran tb15 when v(d15)=0 rise=27
.endc
.end
