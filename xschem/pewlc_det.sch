v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pewlc_det: AC-coupled class-C NMOS source-follower peak detector with a full DC replica} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=OUTP}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=OUTN}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VREFN}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -400 -500 0 0 {name=p5 lab=DET}
C {opin.sym} -400 -480 0 0 {name=p6 lab=REP}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=VSS}
T {#1 DET: followers MF1 MF2, gates AC-coupled to OUTP OUTN by CC1 CC2 and biased at VREFN by RB1 RB2; sources on hold CHD with sink MSD.} -400 -800 0 0 0.25 0.25 {}
T {#2 REP: replica. Followers MR1 MR2, gates at VREFP through RB3 RB4 with CC3 CC4 to VSS, hold CHR: the same devices and hold as DET, so comparator kickback stays common mode. Its sink MSR1 carries four times MSD1's current.} -400 -830 0 0 0.25 0.25 {}
T {#3 DET above REP means a*Vpk above (VREFP - VREFN) + dc: threshold 2 x ((VREFP - VREFN) + dc) / a, differential peak.} -400 -860 0 0 0.25 0.25 {}
T {#4 Every matched device is its own instance (no m): each draws its own mismatch. NBIAS feeds gates only.} -400 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MF1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DET}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MF1: follower W 8 L 0.5 in two fingers of 4 (interleaved with MR1 MR2 MF2 in one row, drains outside): area 4.0 um2, Vth sigma 1.7 mV a device; wide and short for a low current density, so the class-C offset dc stays small over temperature; gate load about 20 fF beside CC, a about 0.98} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MF2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=DET}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MF2: as MF1, OUTN side} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GR1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=REP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MR1: replica of MF1, DC gate at VREFP} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GR2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=REP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {MR2: replica of MF2} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=GP}
T {CC1: coupling 20 x 20, about 0.8 pF: a about 0.98 measured} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=GN}
T {CC2: as CC1} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CC3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=GR1}
T {CC3: replica of CC1, to VSS} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CC4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=GR2}
T {CC4: replica of CC2, to VSS} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RB1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=VREFN}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=VSS}
T {RB1: res_high_po W 0.35 L 15: about 13 kohm; with CC a bias time constant about 10 ns, 20 or less} 340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RB2 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l28 lab=VREFN}
C {lab_pin.sym} 600 230 0 0 {name=l29 lab=GN}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=VSS}
T {RB2: as RB1} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RB3 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=VREFP}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=GR1}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=VSS}
T {RB3: replica of RB1 from VREFP} 740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RB4 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l34 lab=VREFP}
C {lab_pin.sym} 1000 230 0 0 {name=l35 lab=GR2}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=VSS}
T {RB4: replica of RB2} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CHD model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=DET}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=VSS}
T {CHD: hold 3 units of 20 x 20 (the kit's largest side is 20 um), about 2.4 pF: kickback, ripple and a 5 ns settling constant} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CHR model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l39 lab=REP}
C {lab_pin.sym} 200 430 0 0 {name=l40 lab=VSS}
T {CHR: replica hold, same as CHD (R3)} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSD1 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=DET}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VSS}
T {MSD1: sink W 6 L 1, two fingers of 3, on NBIAS: about 20 uA, droop about 8 mV/ns (det_droop); L 1 for its current's matching (Vth sigma 1.5 mV, 2.8 mV at W 4 L 0.5)} 340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSR1 L=1 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=REP}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=VSS}
T {MSR1: replica sink, eight fingers of MSD1's (W 24 L 1), about 80 uA: the replica follower runs at about the class-C follower's peak current density, so the class-C offset's drift over corners cancels (trip spread over corners about a third)} 540 445 0 0 0.15 0.15 {}
