* Test fixture, not the project's cell: a toy pewlc_bank for the sizer's tests.
* Bit k: OUTP - Cu - switch - Cu - OUTN with 2^k units (m), switch gate straight from Bk,
* switch nodes held at VSS through 100 kohm when off.
.subckt pewlc_bank OUTP OUTN B3 B2 B1 B0 VDD VSS
XCP0 OUTP A0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCN0 OUTN C0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XSW0 A0 B0 C0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
RA0 A0 VSS 100k
RC0 C0 VSS 100k
XCP1 OUTP A1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=2
XCN1 OUTN C1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=2
XSW1 A1 B1 C1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
RA1 A1 VSS 100k
RC1 C1 VSS 100k
XCP2 OUTP A2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=4
XCN2 OUTN C2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=4
XSW2 A2 B2 C2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
RA2 A2 VSS 100k
RC2 C2 VSS 100k
XCP3 OUTP A3 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=8
XCN3 OUTN C3 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=8
XSW3 A3 B3 C3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8
RA3 A3 VSS 100k
RC3 C3 VSS 100k
.ends pewlc_bank
