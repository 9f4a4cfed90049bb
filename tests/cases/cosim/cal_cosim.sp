pewlc_cal_ng by d_cosim: four trials, done, and a recalibration after EN low-high
* A hand test of spice/pewlc_cal_cosim.spice (run: tests/cases/cosim/run.sh).
* The comparator here is behavioural, for this test only: it tracks while STROBE is high and holds
* after, like the StrongARM's SR latch; its answer is "swing above the threshold" = code > NTHR,
* with NTHR = 5 for the first calibration and 10 for the second. Expected results: 0101, then 1010.
* Sequence (the reviewed case): RST_N rises at 105 ns with EN low; EN rises at 305 ns; EN falls at
* 1.405 us and rises again at 1.605 us. Edges are not aligned with the clock.

.param vdd=1.8
.include pewlc_cal_cosim.spice

vsup vdd 0 {vdd}

* 50 MHz clock from a 50 ohm source, 100 ps edges, first rise at 10 ns
vclk clk_s 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_s clk 50
cclk clk 0 5f
* reset and enable from 1 kohm sources, 100 ps edges
vrst rst_s 0 PWL(0 0 105n 0 105.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f
ven en_s 0 PWL(0 0 305n 0 305.1n {vdd} 1405n {vdd} 1405.1n 0 1605n 0 1605.1n {vdd})
ren en_s en 1k
cen en 0 5f

xcal clk rst_n en cmpq t3 t2 t1 t0 strobe done pewlc_cal_ng

* loads: the gate of a cell's input inverter, about 5 fF
ct3 t3 0 5f
ct2 t2 0 5f
ct1 t1 0 5f
ct0 t0 0 5f
cst strobe 0 5f
cdn done 0 5f

* the code that the FSM drives, read at vdd/2
bcode code 0 V = (v(t3) > {vdd/2})*8 + (v(t2) > {vdd/2})*4 + (v(t1) > {vdd/2})*2 + (v(t0) > {vdd/2})
* behavioural comparator: answer tracked while STROBE is high, held after (test only)
bans ans 0 V = (v(code) > (time < 1.5u ? 5.5 : 10.5)) ? {vdd} : 0
sev ans cmpraw strobe 0 swev
.model swev sw (vt={vdd/2} vh=0.1 ron=100 roff=1e12)
chold cmpraw 0 100f
rleak cmpraw 0 1e12
bq cmpq_s 0 V = v(cmpraw)
rq cmpq_s cmpq 1k
cq cmpq 0 5f
* strobe counter: 1 V for each 20 ns of STROBE high
bint 0 nstr I = v(strobe)/{vdd}
cint nstr 0 20n
rint nstr 0 1e15

.control
set num_threads=1
tran 20p 2.6u
meas tran t_en1   when v(en)=0.9 rise=1
meas tran t_done1 when v(done)=0.9 rise=1
meas tran t_en2   when v(en)=0.9 rise=2
meas tran t_done2 when v(done)=0.9 rise=2
meas tran code1 find v(code) at=1.35u
meas tran code2 find v(code) at=2.55u
meas tran code_enlow find v(code) at=1.5u
meas tran done_enlow find v(done) at=1.5u
meas tran strobes1 find v(nstr) at=1.35u
meas tran strobes_all find v(nstr) at=2.55u
meas tran tr1 when v(strobe)=0.9 rise=1
meas tran tr2 when v(strobe)=0.9 rise=2
meas tran tr3 when v(strobe)=0.9 rise=3
meas tran tr4 when v(strobe)=0.9 rise=4
meas tran trial1 find v(code) at=tr1
meas tran trial2 find v(code) at=tr2
meas tran trial3 find v(code) at=tr3
meas tran trial4 find v(code) at=tr4
let cycles1 = (t_done1 - t_en1)/20n
let cycles2 = (t_done2 - t_en2)/20n
let strobes2 = strobes_all - strobes1
echo "trial codes $&trial1 $&trial2 $&trial3 $&trial4 (expected 8 4 6 5)"
echo "cal1_code = $&code1 (expected 5)"
echo "cal1_cycles = $&cycles1 (EN rise to DONE, at most 45)"
echo "cal1_strobes = $&strobes1 (expected 4)"
echo "enlow_code = $&code_enlow enlow_done = $&done_enlow (expected 0 0)"
echo "cal2_code = $&code2 (expected 10)"
echo "cal2_cycles = $&cycles2 (at most 45)"
echo "cal2_strobes = $&strobes2 (expected 4)"
* count the misses ("gt" not ">", which the control language reads as a redirection)
let bad = (abs(trial1 - 8) gt 0.5) + (abs(trial2 - 4) gt 0.5) + (abs(trial3 - 6) gt 0.5)
let bad = bad + (abs(trial4 - 5) gt 0.5) + (abs(code1 - 5) gt 0.5) + (abs(code2 - 10) gt 0.5)
let bad = bad + (cycles1 gt 45) + (cycles2 gt 45) + (abs(strobes1 - 4) gt 0.1)
let bad = bad + (abs(strobes2 - 4) gt 0.1) + (code_enlow gt 0.5) + (done_enlow gt 0.9)
echo "cosim_failures = $&bad"
.endc
.end
