* standin case: a pair and its fixed capacitance, merged
.subckt pewlc_xcp OUTP OUTN TAIL NBIAS VDD VSS
X0 VSS OUTP VSS VSS sky130_fd_pr__pfet_01v8 ad=1.39 pd=11.3 as=1.39 ps=11.3 w=1.85 l=0.35 m=396
X1 VSS OUTN VSS VSS sky130_fd_pr__pfet_01v8 ad=0.27 pd=2.14 as=0.27 ps=2.14 w=1.85 l=0.35 m=396
X50 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.12 as=0.9 ps=6.12 w=5.81 l=0.17 m=40
X114 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.12 as=0.9 ps=6.12 w=5.81 l=0.17 m=40
X45 OUTN gn TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.88 pd=6.35 as=0.88 ps=6.35 w=6.06 l=0.19 m=16
X64 OUTP gp TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.88 pd=6.35 as=0.88 ps=6.35 w=6.06 l=0.19 m=16
X238 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8 ad=4.1 pd=29.6 as=4.1 ps=29.6 w=6.06 l=0.19 m=6
C0 OUTP VSS 12f
.ends pewlc_xcp
