v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pewlc_bank: 4-bit binary band bank, OUTP-Cu-switch-Cu-OUTN units of cap_mim_m3_1; bit high adds capacitance} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=OUTP}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=OUTN}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=B3}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=B2}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=B0}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=VSS}
T {#1 Unit: two MIM caps in series with an NMOS switch; on, about Cu/2 = 52 fF differential; off, the switch junctions leave about 6 fF.} -400 -800 0 0 0.25 0.25 {}
T {#2 Off: the inner nodes are pulled to VDD by weak PMOS, so no junction forward-biases under the swing; on: pulled to VSS with the switch.} -400 -830 0 0 0.25 0.25 {}
T {#3 Bit k is 2^k units: MIM multiplied by MF, switch, pull-downs and pull-ups scaled in width.} -400 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA0 model=cap_mim_m3_1 W=7.66 L=7.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A0}
T {CA0: bit 0: 1 units of 7.66 um square, about 123 fF a unit (the sizer's 6.84, widened for band 15 at ss with low passives, design notes 12, for the extracted layout, design notes 18, and by 6 % for the band edges' margin, design notes 37)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB0 model=cap_mim_m3_1 W=7.66 L=7.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=K0}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSW0 L=0.15 W=29.25 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ON0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=K0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {MSW0: switch: 6 fingers of W 4.875 L 0.15, about 22 ohm a unit at ss_cold; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MDA0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=A0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ON0}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {MDA0: pull-down when on: sets the switch's source at VSS} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MDB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=K0}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=ON0}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MUA0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ON0}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VDD}
T {MUA0, MUB0: pull-ups when off, junctions reverse-biased; W 0.42 L 0.5 a unit, so every bit settles as bit 0 does, to 0.2 MHz within 25 ns at ss_cold; stronger ones add off-state loss} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MUB0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=K0}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=ON0}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIN0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=BB0}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=B0}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
T {MIN0: input inverter} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MIP0 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=BB0}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=B0}
C {lab_pin.sym} 420 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MON0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=ON0}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=BB0}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
T {MON0: switch gate driver} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MOP0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l37 lab=ON0}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=BB0}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CA1 model=cap_mim_m3_1 W=7.66 L=7.66 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 1000 230 0 0 {name=l42 lab=A1}
T {CA1: bit 1: 2 units of 7.66 um square, about 123 fF a unit (the sizer's 6.84, widened for band 15 at ss with low passives, design notes 12, for the extracted layout, design notes 18, and by 6 % for the band edges' margin, design notes 37)} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB1 model=cap_mim_m3_1 W=7.66 L=7.66 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 0 430 0 0 {name=l44 lab=K1}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MSW1 L=0.15 W=58.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=A1}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=ON1}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=K1}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=VSS}
T {MSW1: switch: 12 fingers of W 4.875 L 0.15, about 22 ohm a unit at ss_cold; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=ON1}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=VSS}
T {MDA1: pull-down when on: sets the switch's source at VSS} 340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MDB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=K1}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=ON1}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MUA1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=A1}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=ON1}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=VDD}
T {MUA1, MUB1: pull-ups when off, junctions reverse-biased; W 0.42 L 0.5 a unit, so every bit settles as bit 0 does, to 0.2 MHz within 25 ns at ss_cold; stronger ones add off-state loss} 740 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MUB1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l61 lab=K1}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=ON1}
C {lab_pin.sym} 1020 370 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIN1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=BB1}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=B1}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
T {MIN1: input inverter} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MIP1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l69 lab=BB1}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=B1}
C {lab_pin.sym} 220 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MON1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=ON1}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=BB1}
C {lab_pin.sym} 420 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=VSS}
T {MON1: switch gate driver} 340 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MOP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=ON1}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=BB1}
C {lab_pin.sym} 620 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CA2 model=cap_mim_m3_1 W=7.66 L=7.66 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 800 630 0 0 {name=l82 lab=A2}
T {CA2: bit 2: 4 units of 7.66 um square, about 123 fF a unit (the sizer's 6.84, widened for band 15 at ss with low passives, design notes 12, for the extracted layout, design notes 18, and by 6 % for the band edges' margin, design notes 37)} 740 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB2 model=cap_mim_m3_1 W=7.66 L=7.66 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1000 630 0 0 {name=l84 lab=K2}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSW2 L=0.15 W=117.0 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l85 lab=A2}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=ON2}
C {lab_pin.sym} 20 830 0 0 {name=l87 lab=K2}
C {lab_pin.sym} 20 800 0 0 {name=l88 lab=VSS}
T {MSW2: switch: 24 fingers of W 4.875 L 0.15, about 22 ohm a unit at ss_cold; unit width from the sizer (runs/sizer best.json, second run, seed 2)} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MDA2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l89 lab=A2}
C {lab_pin.sym} 180 800 0 0 {name=l90 lab=ON2}
C {lab_pin.sym} 220 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l92 lab=VSS}
T {MDA2: pull-down when on: sets the switch's source at VSS} 140 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MDB2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l93 lab=K2}
C {lab_pin.sym} 380 800 0 0 {name=l94 lab=ON2}
C {lab_pin.sym} 420 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MUA2 L=0.5 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l97 lab=A2}
C {lab_pin.sym} 580 800 0 0 {name=l98 lab=ON2}
C {lab_pin.sym} 620 770 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l100 lab=VDD}
T {MUA2, MUB2: pull-ups when off, junctions reverse-biased; W 0.42 L 0.5 a unit, so every bit settles as bit 0 does, to 0.2 MHz within 25 ns at ss_cold; stronger ones add off-state loss} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MUB2 L=0.5 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l101 lab=K2}
C {lab_pin.sym} 780 800 0 0 {name=l102 lab=ON2}
C {lab_pin.sym} 820 770 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MIN2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l105 lab=BB2}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=B2}
C {lab_pin.sym} 1020 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=VSS}
T {MIN2: input inverter} 940 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIP2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l109 lab=BB2}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=B2}
C {lab_pin.sym} 20 970 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MON2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l113 lab=ON2}
C {lab_pin.sym} 180 1000 0 0 {name=l114 lab=BB2}
C {lab_pin.sym} 220 1030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l116 lab=VSS}
T {MON2: switch gate driver} 140 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MOP2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l117 lab=ON2}
C {lab_pin.sym} 380 1000 0 0 {name=l118 lab=BB2}
C {lab_pin.sym} 420 970 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CA3 model=cap_mim_m3_1 W=7.66 L=7.66 MF=8 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 600 1030 0 0 {name=l122 lab=A3}
T {CA3: bit 3: 8 units of 7.66 um square, about 123 fF a unit (the sizer's 6.84, widened for band 15 at ss with low passives, design notes 12, for the extracted layout, design notes 18, and by 6 % for the band edges' margin, design notes 37)} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CB3 model=cap_mim_m3_1 W=7.66 L=7.66 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 800 1030 0 0 {name=l124 lab=K3}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MSW3 L=0.15 W=234.0 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l125 lab=A3}
C {lab_pin.sym} 980 1000 0 0 {name=l126 lab=ON3}
C {lab_pin.sym} 1020 1030 0 0 {name=l127 lab=K3}
C {lab_pin.sym} 1020 1000 0 0 {name=l128 lab=VSS}
T {MSW3: switch: 48 fingers of W 4.875 L 0.15, about 22 ohm a unit at ss_cold; unit width from the sizer (runs/sizer best.json, second run, seed 2)} 940 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDA3 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=A3}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=ON3}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
T {MDA3: pull-down when on: sets the switch's source at VSS} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MDB3 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l133 lab=K3}
C {lab_pin.sym} 180 1200 0 0 {name=l134 lab=ON3}
C {lab_pin.sym} 220 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MUA3 L=0.5 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l137 lab=A3}
C {lab_pin.sym} 380 1200 0 0 {name=l138 lab=ON3}
C {lab_pin.sym} 420 1170 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l140 lab=VDD}
T {MUA3, MUB3: pull-ups when off, junctions reverse-biased; W 0.42 L 0.5 a unit, so every bit settles as bit 0 does, to 0.2 MHz within 25 ns at ss_cold; stronger ones add off-state loss} 340 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MUB3 L=0.5 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l141 lab=K3}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=ON3}
C {lab_pin.sym} 620 1170 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MIN3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l145 lab=BB3}
C {lab_pin.sym} 780 1200 0 0 {name=l146 lab=B3}
C {lab_pin.sym} 820 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l148 lab=VSS}
T {MIN3: input inverter} 740 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MIP3 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l149 lab=BB3}
C {lab_pin.sym} 980 1200 0 0 {name=l150 lab=B3}
C {lab_pin.sym} 1020 1170 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MON3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l153 lab=ON3}
C {lab_pin.sym} -20 1400 0 0 {name=l154 lab=BB3}
C {lab_pin.sym} 20 1430 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l156 lab=VSS}
T {MON3: switch gate driver} -60 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MOP3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l157 lab=ON3}
C {lab_pin.sym} 180 1400 0 0 {name=l158 lab=BB3}
C {lab_pin.sym} 220 1370 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 220 1400 0 0 {name=l160 lab=VDD}
