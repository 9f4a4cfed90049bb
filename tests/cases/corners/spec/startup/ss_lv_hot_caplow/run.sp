* run at ss, 1.62 V, 85 C, res low, cap low
.include cells.spice
.subckt pewlc VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3 B2 B1 B0 T3 T2 T1 T0 STROBE CMPQ
xxcp  OUTP OUTN TAIL NBIAS VDD VSS pewlc_xcp
xdet  OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS pewlc_det
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
cwtail TAIL VSS 0.02p
.ends pewlc
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
.end
