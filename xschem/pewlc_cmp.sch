v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pewlc_cmp: PMOS-input StrongARM latch, evaluates while STROBE is high; NAND SR latch; Q high when INP above INN} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=STROBE}
C {opin.sym} -400 -540 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=VSS}
T {#1 Strobe buffer: two inverters I1 I2, STROBE meets only the input inverter I1 (R5); I3 makes the inverted clock CKB for the PMOS tail and the reset switches.} -400 -800 0 0 0.25 0.25 {}
T {#2 PMOS inputs because DET and REP sit low, about 0.3 to 0.4 V: the followers drop a Vgs with body effect below the references.} -400 -830 0 0 0.25 0.25 {}
T {#3 STROBE low: CKB high, tail off, X1 X2 OA OB reset to VSS. STROBE high: tail on, the side with the lower input rises first and wins.} -400 -860 0 0 0.25 0.25 {}
T {#5 Sizes from benches/trip.sp and benches/trip_cmp.sp, see docs/notes-det-cmp.md.} -400 -890 0 0 0.25 0.25 {}
T {#4 INP above INN: M2 (gate INN) conducts more, OB rises, RB falls, the NAND latch sets Q2 high, Q1 low, Q = not Q1 high. Reset leaves RA RB high: Q holds.} -400 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SB1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MNI1: input inverter, the only load on the strobe's driver} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=SB1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=STROBE}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SB1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MNI2: strobe buffer, second inverter} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI2 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SB1}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI3 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=CKB}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MNI3: drives the tail gate and four reset gates, edges about 50 ps} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPI3 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=TS}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {MT: tail switch W 4 L 0.15: strong, so that at ss_cold and 1.62 V a 1 mV decision takes under 5 ns up to an input level near 0.45 V} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=TS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
T {M1: input pair, separate instances, W 16 L 0.5: area 8.0 um2, pair Vth sigma about 2.9 mV, against 4 mV} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=X2}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=TS}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
T {M2: as M1} 340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MD1 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
T {MD1: kickback dummy W 14 L 0.5: its channel vanishes as CKB falls and returns the charge that M1 draws from INP; sized so DET and REP move under 2 mV at the strobe} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MD2 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=CKB}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=CKB}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
T {MD2: as MD1 on INN} 740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=OB}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=X1}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
T {M3: cross-coupled PMOS, W 2 L 0.15: fast regeneration, a 1 mV decision under 5 ns at ss_cold; its offset is divided by the input pair's gain} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=OB}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=OA}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=X2}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {M4: as M3} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=OA}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=OB}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
T {M5: cross-coupled NMOS, W 1 L 0.15, for the same speed} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=OB}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
T {M6: as M5} 340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=X1}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=CKBD}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
T {MR1: reset switch, minimum: resets in under 1 ns; gate on CKBD, released 165 ps after CKB falls at tt (trip_cmp deck), so that the channel charge M1 draws at the strobe comes from VSS, not from X1 (which dipped to -0.64 V and forward-biased this drain junction)} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MR2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=X2}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=CKBD}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MR3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=OA}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=OB}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNIA L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=RA}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=OA}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VSS}
T {MNIA: equal inverters on OA and OB: symmetric latch load, active-low set and reset} 140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPIA L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l81 lab=RA}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=OA}
C {lab_pin.sym} 420 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNIB L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=RB}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=OB}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPIB L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l89 lab=RB}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=OB}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNL1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=Q1}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=RA}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=XL1}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VSS}
T {MNL1A: NAND SR latch: holds while STROBE is low} 940 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNL1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=XL1}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=Q2}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPL1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l101 lab=Q1}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=RA}
C {lab_pin.sym} 220 770 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPL1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l105 lab=Q1}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=Q2}
C {lab_pin.sym} 420 770 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNL2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=Q2}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=RB}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=XL2}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNL2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=XL2}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=Q1}
C {lab_pin.sym} 820 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPL2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l117 lab=Q2}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=RB}
C {lab_pin.sym} 1020 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPL2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=Q2}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=Q1}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNIQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l125 lab=Q}
C {lab_pin.sym} 180 1000 0 0 {name=l126 lab=Q1}
C {lab_pin.sym} 220 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l128 lab=VSS}
T {MNIQ: output buffer, Q = not Q1} 140 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPIQ L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 380 1000 0 0 {name=l130 lab=Q1}
C {lab_pin.sym} 420 970 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNID L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l133 lab=QD}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=Q2}
C {lab_pin.sym} 620 1030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=VSS}
T {MNID: dummy on Q2: equal latch load} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPID L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l137 lab=QD}
C {lab_pin.sym} 780 1000 0 0 {name=l138 lab=Q2}
C {lab_pin.sym} 820 970 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l900 lab=CKBN}
C {lab_pin.sym} -20 1200 0 0 {name=l901 lab=CKB}
C {lab_pin.sym} 20 1230 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l903 lab=VSS}
T {MND1, MPD1: delay inverter, L 0.5 for the delay (CKBD falls 165 ps and rises 131 ps after CKB at tt), on CKB; drives the reset switches of X1 and X2 only} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPD1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l904 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l905 lab=CKB}
C {lab_pin.sym} 220 1230 0 0 {name=l906 lab=CKBN}
C {lab_pin.sym} 220 1200 0 0 {name=l907 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l908 lab=CKBD}
C {lab_pin.sym} 380 1200 0 0 {name=l909 lab=CKBN}
C {lab_pin.sym} 420 1230 0 0 {name=l910 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l911 lab=VSS}
T {MND2, MPD2: second inverter, restores the edge: CKBD is CKB delayed} 340 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l912 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l913 lab=CKBN}
C {lab_pin.sym} 620 1230 0 0 {name=l914 lab=CKBD}
C {lab_pin.sym} 620 1200 0 0 {name=l915 lab=VDD}
