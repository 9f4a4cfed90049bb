* Test fixture, not the project's cell: a toy pewlc_dac for the sizer's tests.
* Reference diode from IBIAS, four binary sinks switched by T3..T0, one enable switch.
.subckt pewlc_dac TAIL IBIAS NBIAS T3 T2 T1 T0 EN VDD VSS
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3
XMS0 D0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16
XMS1 D1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=32
XMS2 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=256 nf=64
XMS3 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=512 nf=128
XMW0 TI T0 D0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
XMW1 TI T1 D1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
XMW2 TI T2 D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4
XMW3 TI T3 D3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8
XMEN TAIL EN TI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=20
RNB NBIAS IBIAS 100k
.ends pewlc_dac
