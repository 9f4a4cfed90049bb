* pewlc_coil: the off-core tank coil. A MODEL, not a kit device: the kit has no inductor model.
* L = 2 nH in series with Rs = 3.08 ohm, Q = wL/Rs = 10 at 2.45 GHz (architecture, Blocks and ports).
* Rs carries its thermal noise, sqrt(4 k T Rs) = 0.226 nV/sqrt(Hz) at 300 K, as a seeded trrandom
* source: Gaussian samples every 7.3 ps (noise bandwidth 1/(2 * 7.3 ps) = 68.5 GHz) of
* sigma = 0.226 nV * sqrt(68.5 GHz) = 59.1 uV. ngspice's devices are silent in transient, so this
* source is what starts the oscillator in every transient; trrandom follows ngspice's seed, which
* each run sets, so a run repeats. It is on for the whole run (no .ic, no pulse). Its samples
* run on a 7.3 ps grid that starts 1.1 ps in: on a 10 ps grid from 0, sample breakpoints fell on
* the benches' own PWL and clock breakpoints and stopped ngspice with 'timestep too small'
* (docs/design-notes.md).
* Ports: OUTP OUTN, the two ends of the coil.
.subckt pewlc_coil OUTP OUTN
L1   OUTP  n1    2n
R1   n1    n2    3.08
VN1  n2    OUTN  dc 0 trrandom(2 7.3p 1.1p 59.1u 0)
.ends pewlc_coil
