* written by hand: a MOSFET line with three nodes, which must stop the merge
.subckt cell A B G VDD
X1 A G VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
