* pewlc_vco model test 5: a garbled model card (f16: the tables stop at f15) must fail the run
* Otherwise a working deck (band 0, tail 8, EN high): its measures print, so only the log shows the
* fault: ngspice warns "unrecognized parameter (f16) - ignored" and exits 0.
vdd vdd 0 1.8
.model vcobad pewlc_vco f0=2.5e9 f16=2.4e9
*    OUTP OUTN  B3  B2  B1  B0   T3  T2  T1  T0   EN  VDD VSS
N1   p1   m1    0   0   0   0    vdd 0   0   0    vdd vdd 0   vcobad
e1   d1   0 p1 m1 1
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
tran 5p 13n
meas tran ta when v(d1)=0 rise=2
meas tran tb when v(d1)=0 rise=27
.endc
.end
