* written by hand for tests/test_merge_parallel.py: three fingers of one pfet (one with drain and
* source swapped), two of another size, a lone nfet, two MIM units in parallel, wiring and a resistor,
* three varactors on one gate net and one on the other
.subckt cell A B G VDD VSS
X1 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=5.81 l=0.17
X2 B G A VDD sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=4 ps=10 w=5.81 l=0.17
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=5 pd=12 as=6 ps=14
+ w=5.81 l=0.17
X4 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4.5 l=0.17
X5 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4.5 l=0.17
X6 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X7 A B sky130_fd_pr__cap_mim_m3_1 l=7.31 w=7.31
X8 A B sky130_fd_pr__cap_mim_m3_1 l=7.31 w=7.31
X9 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=18
C1 A VSS 1.5f
X10 A VSS VSS sky130_fd_pr__cap_var_hvt w=2 l=0.18
X11 B VSS VSS sky130_fd_pr__cap_var_hvt w=2 l=0.18
X12 A VSS VSS sky130_fd_pr__cap_var_hvt w=2 l=0.18
X13 A VSS VSS sky130_fd_pr__cap_var_hvt w=2 l=0.18
.ends cell
