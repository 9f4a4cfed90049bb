# pewlc_cal: 50 MHz bench clock, 5% derate (early 0.95, late 1.05) on cells and nets.
current_design pewlc_cal

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# cmp: the comparator latch answers within 5 ns of STROBE rising (its budget at ss_cold); 8 ns
# after the clock edge leaves room for STROBE's own delay and the wire.
set_input_delay 8.0 -clock clk [get_ports cmp]
# rst_n, en: asynchronous, met by the two-flop synchroniser; timed as arriving 4 ns after the edge.
set_input_delay 4.0 -clock clk [get_ports {rst_n en}]
# outputs drive the analog cells' own input inverters; the tail code has ten cycles to act, the
# strobe is budgeted at 4 ns.
set_output_delay 4.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
