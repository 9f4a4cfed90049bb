* pewlc_coil: the off-core tank coil. A MODEL, not a kit device: the kit has no inductor model.
* L = 2 nH in series with Rs = 3.08 ohm, Q = wL/Rs = 10 at 2.45 GHz (architecture, Blocks and ports).
* Rs carries its thermal noise, sqrt(4 k T Rs) = 0.226 nV/sqrt(Hz) at 300 K, as a seeded trrandom
* source: Gaussian samples every 10 ps (noise bandwidth 1/(2 * 10 ps) = 50 GHz) of
* sigma = 0.226 nV * sqrt(50 GHz) = 50.5 uV. ngspice's devices are silent in transient, so this
* source is what starts the oscillator in every transient; trrandom follows ngspice's seed, which
* each run sets, so a run repeats. It is on for the whole run (no .ic, no pulse). Its samples
* start 3.7 ps off the 10 ps grid: a sample breakpoint that falls on a bench's own PWL breakpoint
* (EN at 2 ns) stopped ngspice with 'timestep too small' (docs/design-notes.md).
* Ports: OUTP OUTN, the two ends of the coil.
.subckt pewlc_coil OUTP OUTN
L1   OUTP  n1    2n
R1   n1    n2    3.08
VN1  n2    OUTN  dc 0 trrandom(2 10p 3.7p 50.5u 0)
.ends pewlc_coil
