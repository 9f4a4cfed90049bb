* xcp_gm: small-signal negative conductance of pewlc_xcp alone at full tail current, 2.45 GHz
* The start-up budget (architecture, Budgets): the pair's negative conductance at least 2.5 times
* the coil's loss at tail code 15, at every corner. Holds pewlc_xcp alone (extracted under
* signoff run), with what surrounds it in the product made here:
*   TAIL   the DAC at full scale: 4.0 mA, with the DAC's output resistance at code 15, 1.1 kohm
*          (pewlc_dac schematic, TAIL at 0.35 V, tt; 1.0 to 1.2 kohm over the corners) through
*          1 uF, so that it acts on the AC only and the DC current is the full-scale 4.0 mA; and
*          the tail wire's 20 fF;
*   NBIAS  as in the product: 50 uA (1 Mohm) into a diode like pewlc_dac's MREF (nfet_01v8
*          W 12.045 nf 3 L 0.5), filtered through 20 kohm and 1 pF;
*   OUTP, OUTN  DC-biased through a 1 H bench choke between them (an open at 2.45 GHz, a short
*          at DC, so the outputs sit at the pair's own common mode);
*   a differential AC current probe, 1 A into OUTP and out of OUTN.
* Ydiff = 1 / (v(outp) - v(outn)) at 2.45 GHz; gneg_ratio = -Re(Ydiff) * Rp, Rp = 308 ohm the
* coil's parallel loss (wL)^2 / Rs at 2.45 GHz (L 2 nH, Rs 3.08 ohm). Also printed: Re(Ydiff) in
* mS, the differential capacitance in fF, the outputs' common mode, the tail's voltage and the
* supply current.
.param vdd=1.8
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
cdec vdd 0 100p
* the DAC at full scale
itail tail 0 4m
rtail tail ntail 1.1k
cbtail ntail 0 1u
ctail tail 0 20f
* NBIAS as made in the product
ibias vdd ibias 50u
ribias vdd ibias 1meg
xmref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12.045 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rnb ibias nbias 20k
cnb nbias 0 1p
* the bench choke and the differential probe
lch outp outn 1
iac outn outp dc 0 ac 1
xdut outp outn tail nbias vdd 0 pewlc_xcp
.save v(outp) v(outn) v(tail) v(vdd) i(vsup)
.control
set num_threads=1
op
let vcm_v = (v(outp) + v(outn)) / 2
let vtail_v = v(tail)
let idd_ma = -i(vsup) * 1000
let vdd_v = v(vdd)
print vdd_v vcm_v vtail_v idd_ma
ac lin 1 2.45g 2.45g
let ydiff = 1 / (v(outp) - v(outn))
let gdiff_ms = real(ydiff) * 1000
let cdiff_ff = imag(ydiff) / (2 * 3.14159265 * frequency) * 1e15
let gneg_ratio = -real(ydiff) * 308
print gdiff_ms cdiff_ff gneg_ratio
.endc
.end
