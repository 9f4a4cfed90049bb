v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pewlc_xcp: complementary cross-coupled pair, NMOS gates AC-coupled, fixed accumulation MOS capacitance} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=OUTP}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=OUTN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=TAIL}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=VSS}
T {#1 Headroom: at ss_cold and 1.62 V, |Vgs,p| + Vgs,n + V_tail is 2.0 to 2.5 V (benches/headroom.sp), so the NMOS gates are AC-coupled and biased from a replica.} -400 -800 0 0 0.25 0.25 {}
T {#2 The PMOS pair is DC cross-coupled and sets the output common mode at VDD - |Vgs,p|; the NMOS drains need only Vds,sat above the tail.} -400 -830 0 0 0.25 0.25 {}
T {#3 Fixed tank capacitance: pfet gate on the output, S/D/well on VSS: accumulation, at least 87% of Cox for a gate at 0.5 V or more; n+ well taps beside every finger.} -400 -860 0 0 0.25 0.25 {}
T {#4 Gate bias: 33 uA replica from NBIAS through a PMOS mirror into a 1/60 copy of the NMOS pair device over 12.5 kohm: tail node 0.34 to 0.38 V at full code (headroom bench).} -400 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.17 W=232.4 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP1: PMOS pair half: gm and the common mode; W 232.245 L 0.17 from the sizer (runs/sizer best.json, second run, seed 2), drawn as 40 fingers of 5.81 = W 232.4 (+0.07%): the 2 x 2 common-centroid layout needs a finger count divisible by 4, and 5.81 lies on the 5 nm grid (layout/pewlc_xcp.tcl)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.17 W=232.4 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MP2: separate instance for mismatch; sized with MP1 (runs/sizer best.json, second run, seed 2); 40 fingers of 5.81 as MP1, for the 2 x 2 layout} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.19 W=96.96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MN1: NMOS pair half, gate from OUTN through CC1; W 96.96 L 0.19 from the sizer (runs/sizer best.json, second run, seed 2), 16 fingers of 6.06} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.19 W=96.96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN2: sized with MN1 (runs/sizer best.json, second run, seed 2)} 540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=GP}
T {CC1: coupling, about 290 fF; the sized pair's gate is 96 fF at its operating point (tt), so the ratio is about 0.75 (the plan asks 5 times the gate: for the next sizing run, design notes 8)} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {CC2: as CC1, for the other side} 940 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=GN}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=VGN}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=GP}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=VSS}
T {RB1: about 20 kohm: 1.5% of the tank loss, 10 ns bias time constant} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RB2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
T {RB2: as RB1, to GN} 140 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 170 0 0 {name=l24 lab=VGN}
C {lab_pin.sym} 200 230 0 0 {name=l25 lab=GN}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=CF1 L=0.35 W=1.68 nf=1 mult=396 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=OUTP}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=VSS}
T {CF1: fixed tank capacitance, accumulation mode; 396 one-finger copies of W 1.68 L 0.35, each between two n-tap ring sides, so that the well's charge enters beside every gate (design notes 23 to 25): L 0.35: a shorter gate charges from the well faster but holds its capacitance less flat in bias, W sets C(0) (the coverage re-centred on the extracted blocks); the layout's cf_cols x cf_rows, cf_w and cf_l (layout/pewlc_xcp.tcl) must equal this m, W and L} 340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=CF2 L=0.35 W=1.68 nf=1 mult=396 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CF2: as CF1} 540 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MRS L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 780 200 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 820 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l38 lab=VSS}
T {MRS: 2 DAC units from NBIAS: 33 uA} 740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MRP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=VDD}
T {MRP: mirror diode} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MRM L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=VGN}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=VDD}
T {MRM: mirror output into the replica} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MRN L=0.19 W=1.615 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=VGN}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=VGN}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=VTR}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=VSS}
T {MRN: 1/60 copy of an NMOS pair half, same L: the pair's gate bias tracks its Vgs (runs/sizer best.json, second run, seed 2)} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RT W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l51 lab=VTR}
C {lab_pin.sym} 400 430 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l53 lab=VSS}
T {RT: about 7 kohm: the replica's tail, so TAIL near 0.23 V at ss_cold, where the pair's swing is held by the tail; L 6, shortened from the sizer's 11.425 (design notes 28)} 340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l54 lab=VGN}
C {lab_pin.sym} 600 430 0 0 {name=l55 lab=VSS}
T {CD: about 0.8 pF: keeps the gate bias quiet} 540 445 0 0 0.15 0.15 {}
