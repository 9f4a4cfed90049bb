* pewlc: the analog macro, SPICE above the xschem leaf cells.
* Ports: VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3 B2 B1 B0 T3 T2 T1 T0 STROBE CMPQ
* The tank coil is off the macro (spice/coil.spice, a model) and joins OUTP and OUTN.
* NBIAS (the DAC's filtered reference) feeds the pair's gate-bias replica and the detector's sinks.
.subckt pewlc VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3 B2 B1 B0 T3 T2 T1 T0 STROBE CMPQ
xxcp  OUTP OUTN TAIL NBIAS VDD VSS pewlc_xcp
xdac  TAIL IBIAS NBIAS T3 T2 T1 T0 EN VDD VSS pewlc_dac
xbank OUTP OUTN B3 B2 B1 B0 VDD VSS pewlc_bank
xdet  OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS pewlc_det
xcmp  DET REP STROBE CMPQ VDD VSS pewlc_cmp
* Wire loads of the nets between blocks, estimates: the top level that joins the blocks is not
* drawn. pewlc_xcp, pewlc_dac and pewlc_bank are drawn, and their own wiring comes with their
* extracted netlists (parasitics "c"); pewlc_det and pewlc_cmp are schematics.
* OUTP, OUTN: about 100 um of metal 4/5 from the pair to the bank, the detector and the coil's
* pads at 0.1 fF/um, with vias; TAIL: the pair to the DAC; DET, REP: the detector to the comparator.
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
cwtail TAIL VSS 20f
cwdet  DET  VSS 5f
cwrep  REP  VSS 5f
.ends pewlc
