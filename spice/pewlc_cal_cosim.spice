* pewlc_cal_ng: the calibration FSM (rtl/pewlc_cal.sv) in ngspice, by d_cosim on Icarus.
* Build the Verilog first: make rtl (iverilog -g2012 -o build/rtl/pewlc_cal_cosim.vvp ...).
* $ROOT is the project's root: the sign-off replaces it and links the file into its run folder.
*
* Nodes are analog. CLK RST_N EN CMPQ are read at one threshold, vdd/2 (vdd is the deck's .param,
* 1.62 to 1.98 V at the corners). adc_bridge gives UNKNOWN between in_low and in_high, and Icarus
* counts 0->x and x->1 as two rising edges: with 0.3*vdd and 0.7*vdd the FSM saw every clock edge
* twice and ran its trials in five cycles. One threshold leaves no unknown band. T3..T0 STROBE DONE are driven between 0 and vdd
* with 100 ps edges; they must drive only the cells' own input inverters (R5), never an analog
* gate directly.
*
* Delays, given explicitly because XSPICE bridges default to 1 ns:
*   input bridges 10 ps    a threshold crossing, not a circuit: kept small
*   d_cosim       413.7 ps stands for the sky130hd flop's clock-to-output at typical, an estimate;
*                          not a round 400 ps: an output ramp that began exactly 410 ps after the
*                          clock's crossing stopped ngspice ('timestep too small', design notes)
*   output edges  100 ps   the logic's output rise and fall into an inverter's gate
.subckt pewlc_cal_ng CLK RST_N EN CMPQ T3 T2 T1 T0 STROBE DONE

* analog -> digital
ain [%v(CMPQ) %v(EN) %v(RST_N) %v(CLK)] [d_cmp d_en d_rst_n d_clk] cal_in
.model cal_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* the FSM: the wrapper's din = {cmp, en, rst_n, clk}, dout = {done, strobe, tail[3:0]}, MSB first
acal [d_cmp d_en d_rst_n d_clk] [d_done d_strobe d_t3 d_t2 d_t1 d_t0] cal_fsm
.model cal_fsm d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/pewlc_cal_cosim.vvp"]
+ delay=413.7p)

* digital -> analog
aout [d_done d_strobe d_t3 d_t2 d_t1 d_t0] [%v(DONE) %v(STROBE) %v(T3) %v(T2) %v(T1) %v(T0)] cal_out
.model cal_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p)

.ends pewlc_cal_ng
