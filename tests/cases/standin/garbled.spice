* standin case: a pair whose fixed capacitance sits on OUTP only, and no .ends
.subckt pewlc_xcp OUTP OUTN TAIL NBIAS VDD VSS
X0 VSS OUTP VSS VSS sky130_fd_pr__pfet_01v8 w=1.85 l=0.35 m=396
