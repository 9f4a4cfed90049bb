* standin case: a bank's switches, merged
.subckt pewlc_bank OUTP OUTN B3 B2 B1 B0 VDD VSS
X0 a3 on3 k3 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.86 ps=5.6 w=4.88 l=0.15 m=48
X2 OUTP a3 sky130_fd_pr__cap_mim_m3_1 w=7.43 l=7.43 m=8
X4 a0 on0 k0 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=1.04 ps=6.9 w=4.88 l=0.15 m=6
X14 k1 on1 a1 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.92 ps=6.07 w=4.88 l=0.15 m=12
X17 a2 on2 k2 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.86 ps=5.6 w=4.88 l=0.15 m=24
X19 VSS on3 a3 VSS sky130_fd_pr__nfet_01v8 ad=0.49 pd=3.94 as=0.49 ps=3.94 w=1.68 l=0.15 m=2
.ends pewlc_bank
