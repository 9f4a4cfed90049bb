v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pewlc_dac: 4-bit binary NMOS tail current DAC, about 4.2 mA full scale (LSB 16 fingers of 18.3 uA)} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=TAIL}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -560 0 0 {name=p2 lab=NBIAS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=T3}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=T2}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=VSS}
T {#1 IBIAS (50 uA from the bench) feeds the diode MREF; every sink's gate sits on IBIAS, so NBIAS load never switches.} -400 -800 0 0 0.25 0.25 {}
T {#2 A bit is on when Tk and EN are high: input inverters, then NOR of the inverted inputs drives the series switch.} -400 -830 0 0 0.25 0.25 {}
T {#3 Series drain switches keep the gates static: no charge sharing on the reference when the FSM changes a bit.} -400 -860 0 0 0.25 0.25 {}
T {#4 NBIAS is IBIAS through an RC (20 kohm, 1 pF): a quiet copy for the detector sinks and the pair's gate-bias replica.} -400 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=0.5 W=10.95 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MREF: reference diode, 3 fingers of W 3.65 L 0.5, narrower than the sinks' 4.015 so that full scale is 10 % above 16/3 of IBIAS (about 4.2 mA: the swing at band 15, ss_cold, with every drawn resistance, design notes 28); L 0.5 for mirror accuracy at a 0.23 V tail} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS0 L=0.5 W=64.24 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=D0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MS0: bit 0 sink, 16 fingers of W 4.015 L 0.5 = 0.293 mA; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MW0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ON0}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=D0}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MW0: bit 0 switch, about 110/1 ohm: 33 mV drop at its current, ss_cold} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS1 L=0.5 W=128.48 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {MS1: bit 1 sink, 32 fingers of W 4.015 L 0.5 = 0.587 mA; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MW1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ON1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MW1: bit 1 switch, about 110/2 ohm: 33 mV drop at its current, ss_cold} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS2 L=0.5 W=256.96 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=D2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {MS2: bit 2 sink, 64 fingers of W 4.015 L 0.5 = 1.17 mA; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MW2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ON2}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {MW2: bit 2 switch, about 110/4 ohm: 33 mV drop at its current, ss_cold} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS3 L=0.5 W=513.92 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=D3}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
T {MS3: bit 3 sink, 128 fingers of W 4.015 L 0.5 = 2.35 mA; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MW3 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=ON3}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=D3}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
T {MW3: bit 3 switch, about 110/8 ohm: 33 mV drop at its current, ss_cold} 340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MIN0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=TB0}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=T0}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {MIN0: input inverter: the bridge sees one small gate} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MIP0 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=TB0}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=T0}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MNA0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=X0}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
T {MNA0: NOR pull-up, series pair, sized to drive the switch gate in under 1 ns} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MNB0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=ON0}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=TB0}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=X0}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNC0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=ON0}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
T {MNC0: NOR pull-downs: either input low at its source turns the bit off} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MND0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=ON0}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=TB0}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MIN1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=TB1}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=T1}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
T {MIN1: input inverter: the bridge sees one small gate} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MIP1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l65 lab=TB1}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=T1}
C {lab_pin.sym} 820 370 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MNA1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l69 lab=X1}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1020 370 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VDD}
T {MNA1: NOR pull-up, series pair, sized to drive the switch gate in under 1 ns} 940 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MNB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=ON1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=TB1}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=X1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=ON1}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VSS}
T {MNC1: NOR pull-downs: either input low at its source turns the bit off} 140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=ON1}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=TB1}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MIN2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=TB2}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=T2}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VSS}
T {MIN2: input inverter: the bridge sees one small gate} 540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MIP2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l89 lab=TB2}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=T2}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MNA2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l93 lab=X2}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 1020 570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VDD}
T {MNA2: NOR pull-up, series pair, sized to drive the switch gate in under 1 ns} 940 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MNB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=ON2}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=TB2}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=X2}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=ON2}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 220 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VSS}
T {MNC2: NOR pull-downs: either input low at its source turns the bit off} 140 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=ON2}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=TB2}
C {lab_pin.sym} 420 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MIN3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=TB3}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=T3}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VSS}
T {MIN3: input inverter: the bridge sees one small gate} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MIP3 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l113 lab=TB3}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=T3}
C {lab_pin.sym} 820 770 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MNA3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l117 lab=X3}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 1020 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=VDD}
T {MNA3: NOR pull-up, series pair, sized to drive the switch gate in under 1 ns} 940 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MNB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=ON3}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=TB3}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=X3}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNC3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l125 lab=ON3}
C {lab_pin.sym} 180 1000 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 220 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l128 lab=VSS}
T {MNC3: NOR pull-downs: either input low at its source turns the bit off} 140 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l129 lab=ON3}
C {lab_pin.sym} 380 1000 0 0 {name=l130 lab=TB3}
C {lab_pin.sym} 420 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MENN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 620 1030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=VSS}
T {MENN: EN input inverter} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MENP L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l137 lab=ENB}
C {lab_pin.sym} 780 1000 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 820 970 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RNB W=0.35 L=17.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l141 lab=IBIAS}
C {lab_pin.sym} 1000 1030 0 0 {name=l142 lab=NBIAS}
C {lab_pin.sym} 980 1000 0 0 {name=l143 lab=VSS}
T {RNB: about 20 kohm: with CNB a 20 ns filter between the DAC and its NBIAS users} 940 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CNB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l144 lab=NBIAS}
C {lab_pin.sym} 0 1230 0 0 {name=l145 lab=VSS}
T {CNB: about 1 pF NBIAS decoupling} -60 1245 0 0 0.15 0.15 {}
