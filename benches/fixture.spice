* The benches' common fixture around the analog macro: supply, bias current and references.
* Supply: the corner's vdd through 0.1 ohm of package and grid resistance, 100 pF of decoupling.
* IBIAS: 50 uA from the reference block, with 1 Mohm of output resistance.
* VREFP, VREFN: from the reference block through 1 kohm, filtered by 10 pF. VREFP - VREFN = 0.492 V
* sets the detector's threshold to 1.10 V differential peak, from the trip bench's 30-sample mean
* at tt on the tank's own swing (doc/design_review.rst, R2; design notes 40). VREFP at 1.132 V
* keeps DET and REP at 0.28 to 0.37 V, inside the comparator's input range at every corner.
.param vrefp=1.132 vrefn=0.640
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.1
cdec  vdd 0 100p
ibias vdd ibias 50u
ribias vdd ibias 1meg
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 1k
crp vrefp 0 10p
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 1k
crn vrefn 0 10p
