* pewlc_vco model test 3: EN low keeps the swing off; EN rising at 5 ns starts the envelope
* N1: band 3, tail 12, EN from a 20 ps ramp at 5 ns (mid-swing at 5.01 ns); N2: band 0, tail 15
* (the card's largest swing, a(1.25 * 15) = 1.335 V), EN tied low. d1, d2 are V(OUTP) - V(OUTN).
* Prints: pre1 (largest |d1| before EN rises), hi2, lo2 (max and min of d2 over the run); ten (EN's
* mid-swing); fin1 (final peak of d1, 40 to 45 ns) and t90 (first rise of d1 through 0.9 * fin1);
* envfin and env90: the same for N1's envelope node n1#amp (no sampling of a cosine in it).
.include card.inc
vdd vdd 0 1.8
ven en 0 pwl(0 0 5n 0 5.02n 1.8)
*    OUTP OUTN  B3  B2  B1  B0   T3  T2  T1  T0   EN  VDD VSS
N1   p1   m1    0   0   vdd vdd  vdd vdd 0   0    en  vdd 0   vco
N2   p2   m2    0   0   0   0    vdd vdd vdd vdd  0   vdd 0   vco
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
tran 5p 45n
let d1 = v(p1) - v(m1)
let d2 = v(p2) - v(m2)
let a1 = abs(d1)
let env = v(n1#amp)
meas tran pre1 max a1 from=0 to=5n
meas tran hi2 max d2
meas tran lo2 min d2
meas tran ten when v(en)=0.9 rise=1
meas tran fin1 max d1 from=40n to=45n
let thr = 0.9 * fin1
meas tran t90 when d1=$&thr rise=1
meas tran envfin find env at=45n
let ethr = 0.9 * envfin
meas tran env90 when env=$&ethr rise=1
.endc
.end
