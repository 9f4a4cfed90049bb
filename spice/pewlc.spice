* pewlc: the macro's schematic above its leaf cells
* Its drawn top cell (layout/pewlc.tcl) matches it; the benches simulate the top cell's own
* wiring around the leaves (build/top/pewlc.spice, make top), not this file.
.subckt pewlc VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3 B2 B1 B0 T3 T2 T1 T0 STROBE CMPQ
xxcp  OUTP OUTN TAIL NBIAS VDD VSS pewlc_xcp
xdac  TAIL IBIAS NBIAS T3 T2 T1 T0 EN VDD VSS pewlc_dac
xbank OUTP OUTN B3 B2 B1 B0 VDD VSS pewlc_bank
xdet  OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS pewlc_det
xcmp  DET REP STROBE CMPQ VDD VSS pewlc_cmp
.ends pewlc
