* pewlc sizer: candidate deck, corner $corner ($section, vdd $vdd V, $temp C)
* Written by the sizer into each worker's run folder, once per corner; the sizes are global
* parameters of the sizer's own copies of the cells, changed per candidate by alterparam and
* reset (sizer/ngspice.py), so the models load once per worker and corner.
* Holds pewlc_xcp, pewlc_dac, pewlc_bank and the coil model pewlc_coil (a model, not a kit device).
.include $models
.include $cells
.include $coil
.temp $temp
.param vdd=$vdd
$params
.option savecurrents=0
* Only what the sizer reads: tank nodes, coil current (AC check), tail current and voltage, supply.
.save v(outp) v(outn) i(vcoil) i(vtail) v(tail) i(vsup) v(vdd)

* Supply through 0.1 ohm of package and grid resistance, with 100 pF of on-chip decoupling.
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.1
cdec  vdd 0 100p
vss   vss 0 0
* Bias current from the reference block: 50 uA into the DAC's diode, 1 Mohm output resistance.
i1    vdd ibias 50u
ribias vdd ibias 1meg
* Enable: high (dc) for the operating points and AC checks; in the transient it rises at 1 ns
* with a 100 ps edge through 100 ohm (the logic's driver). Settle is timed from 1 ns.
ven   en0 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
ren   en0 en 100
* Tail and band codes: static levels through 100 ohm, set per analysis by alter.
vt3 t3a 0 {vdd}
vt2 t2a 0 {vdd}
vt1 t1a 0 {vdd}
vt0 t0a 0 {vdd}
rt3 t3a t3 100
rt2 t2a t2 100
rt1 t1a t1 100
rt0 t0a t0 100
vb3 b3a 0 0
vb2 b2a 0 0
vb1 b1a 0 0
vb0 b0a 0 0
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100

xxcp  outp outn tailx nbias vdd vss pewlc_xcp
* 0 V ammeter between the pair and the DAC: the tail current.
vtail tailx tail 0
xdac  tail ibias nbias t3 t2 t1 t0 en vdd vss pewlc_dac
xbank outp outn b3 b2 b1 b0 vdd vss pewlc_bank
* Estimated loads (no layout and no detector in this deck): the wiring estimates made before the
* top cell was drawn (15 fF a tank node, 20 fF on TAIL) and the detector's input, 85 fF a tank node, so that the
* two make the architecture's 50 fF differential detector and wiring load.
cwoutp outp vss 15f
cwoutn outn vss 15f
cwtail tail vss 20f
cdetp  outp vss 85f
cdetn  outn vss 85f
* The coil with a 0 V ammeter in series: its current gives the coil's admittance in the AC check.
xcoil outp ncoil pewlc_coil
vcoil ncoil outn 0
* AC check: the coil stays in place (the operating point is the real one: the coil ties OUTP to
* OUTN at DC, which a pair of sources without the coil would have to guess), and 1 A of AC
* current is injected into OUTP and drawn from OUTN. Then Y_total = 1/(v(outp) - v(outn)), the
* coil's own admittance is i(vcoil)/(v(outp) - v(outn)), and what is left is the core's with the
* bank and loads: tank frequency where Im(Y_total) = 0, negative conductance -Re(Y_core) there.
* The source carries no DC or transient value.
iac   outn outp dc 0 ac 1
.end
