* The cells of bench band
* pewlc_xcp, extracted by the project
* pewlc_xcp
.subckt pewlc_xcp OUTP OUTN TAIL NBIAS VDD VSS
.ends
* pewlc_det
.subckt pewlc_det OUTP OUTN VREFP VREFN NBIAS DET REP VDD VSS
.ends
