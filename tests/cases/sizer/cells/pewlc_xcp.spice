* Test fixture, not the project's cell: a toy pewlc_xcp for the sizer's tests.
* Complementary cross-coupled pair with pfet accumulation capacitors, written in the
* style that xschem netlists (geometry expressions on the instance lines, continuations).
.subckt pewlc_xcp OUTP OUTN TAIL NBIAS VDD VSS
*.PININFO OUTP:B OUTN:B TAIL:B NBIAS:I VDD:B VSS:B
XMP1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Fixed tank capacitance: pfet gates on the tank nodes, well and diffusions on VSS (accumulation).
XCF1 VSS OUTP VSS VSS sky130_fd_pr__pfet_01v8 L=4 W=60 nf=12
XCF2 VSS OUTN VSS VSS sky130_fd_pr__pfet_01v8 L=4 W=60 nf=12
.ends pewlc_xcp
