* headroom: the complementary stack at its operating point, tail code 15 (design review R7)
* Holds the analog macro (no coil: the outputs' DC is the same without it, and without its loop
* the operating point is the symmetric one); EN high, tail code 15, band code 15, STROBE low.
* Prints, at the pair's full-scale current: vsg_p (the PMOS pair's |Vgs|), vgs_n (the NMOS pair's
* Vgs, its gate on the replica bias), vtail, vds_n, and stack_dc_v = vsg_p + vgs_n + vtail (what
* a DC-coupled NMOS pair would need) against the supply, and the outputs' common mode.
* A record with no row (doc/design_review.rst, R7).
.include macro.spice
.param vdd=1.8
.include fixture.spice
vhi hi0 0 {vdd}
ren hi0 en 100
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 hi0 t1 100
rt0 hi0 t0 100
rb3 hi0 b3 100
rb2 hi0 b2 100
rb1 hi0 b1 100
rb0 hi0 b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
* a 1 Gohm link in place of the coil keeps OUTP and OUTN joined for DC at no load
rcoil outp outn 1e9
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
.control
op
let vsg_p = v(vdd) - v(outp)
let vgs_n = v(xdut.xxcp.gp) - v(xdut.tail)
let vtail = v(xdut.tail)
let vds_n = v(outp) - v(xdut.tail)
let stack_dc_v = vsg_p + vgs_n + vtail
let supply_v = v(vdd)
let vcm_out = v(outp)
print vsg_p vgs_n vtail vds_n stack_dc_v supply_v vcm_out
.endc
.end
