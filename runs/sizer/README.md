# The recorded sizer runs

The core's sizes (xschem/pewlc_xcp.sch, pewlc_dac.sch, pewlc_bank.sch) come from the second of two
recorded runs of the Cuckoo Search (sizer/, after the thesis on Cuckoo Search for automated CMOS
analog design, sections 2.3, 4.2 and 5.3), both on the schematic with the kit's models. Each
candidate at tt, ss_cold and ff_hot: an operating point, AC checks (tank frequency at band codes 0
and 15 at tail code 8; negative conductance at tail codes 15 and 8) and a 200 ns start-up transient
at tail code 15, band code 15 (sizer/candidate.spice, candidate.control); 30 nests, discovery
fraction 0.25, Lévy steps by Mantegna's method (beta 1.5, scale 0.01). Both runs used the search as
it was then: uniform initial nests, a cuckoo compared with a random nest, and each coordinate
discovered with probability 0.25 and kept when better. The search now ranks the nests and abandons
the worst quarter (sizer/cuckoo.py, its header says why); these records were not made again.

## First run (run1/)

    python3 -m sizer --out $PWD/runs/sizer --workers 6 --generations 8 --seed 1

Started from the hand design, bounds within about +-50% of it (+-10% for the fixed capacitance and
the MIM unit). It stopped by fitness 0 after generation 8: 472 candidates, 11.2 s of one core per
candidate and corner, 45 minutes on 6 cores. Records in run1/ (its README gives the point). Its
best point met every sign-off row, but the first full sign-off run put band 15 at ff_hot at
2.2985 GHz, 1.5 MHz inside its 2.30 GHz limit: the sizer's AC check reads band 15 about 1% below
the band bench's large-signal frequency.

## Second run (this folder)

    python3 -m sizer --out $PWD/runs/sizer --workers 6 --generations 4 --seed 2

From the first run's best point (the schematics' values, the first nest), with two changes to
sizer/spec.toml: the band-15 target at 2.27 GHz (the AC check's 1% offset, its source line says
so), and the gate-bias replica (XMRN) tied to the NMOS pair's length and to 1/60 of its width,
which the first run had left at L 0.15 (design notes 8); the pair's lower width bound became 26 um
so that the replica stays at the kit's smallest nfet width or above.

- It ran its 4 generations: 251 candidates, 12.5 s of one core per candidate and corner, 27
  minutes on 6 cores; best fitness 0.0073 (convergence.csv, convergence.png; every candidate in
  evaluations.csv; best.json and best_figures.csv for the best point at each corner).
- The residual is band 0's AC frequency at ff_hot, 2.581 GHz against 2.60: the same AC check reads
  band 0 about 1.2% low as well, and the sign-off run's band bench puts band 0 at 2.615 GHz at
  ff_hot with this point (README, results), so the point was taken. Every other target is met at
  its worst corner: band 15 at 2.269 GHz (ff_hot), negative conductance 2.81 times the tank loss at
  tail code 15 (ss_cold), settle 31 ns (ss_cold), full-scale swing at band 15 1.08 V (ss_cold),
  tail current 3.80 to 3.85 mA.
- Best point: wp 232.245, lp 0.17, wn 96.99, ln 0.190, wcf 4.5, wdac 64.21, wmim 6.840,
  wsw 29.25, lrt 11.425 (um). The schematics carry it on the kit's 5 nm grid (each finger width and
  each L rounded to 0.005 um), with the DAC's bits and the bank's switches built of equal unit
  fingers (12, 24, 48 switch fingers where the sizer's finger rule gave 11, 22, 45) at the same
  total widths.
- Departures from the point, by hand after it: the bank's MIM unit 7.31 um square (the point's
  6.84) and 151 fixed-capacitance fingers a side (153), for band 15 at ss with the passives low
  (design notes 12). sizer/spec.toml is kept as this run used it.
- Not sized by either run and left as drawn by hand: the NMOS coupling capacitors (12 um square,
  about 290 fF: with the wider pair, whose gate is 96 fF at tt, the coupling ratio is about 0.75,
  below the plan's 5 times Cgs), the gate-bias resistors, the replica's current, the detector and the comparator.

## A run from random nests (random/)

    make size SIZER_OUT=$PWD/runs/sizer/random SIZER_ARGS="--random-start --generations 12 --seed 3" JOBS=4

Every first nest from the Latin hypercube in the bounds, none from the start values; the spec and
the search as they are now. It stopped by fitness 0 after generation 4 (of 12): 178 candidates,
10.3 s of one core per candidate and corner, 23 minutes on 4 cores. Its best point meets every
target at its worst corner but lies away from the schematics' sizes (bank switches 13.8 um a unit
against 29.2, the replica's tail resistor 6.3 um long against 11.4); it was not taken, and no
sign-off bench was run on it. random/README.md gives the point, its figures at each corner and the
fitness per generation beside the two runs above.

work/ is scratch and is not committed.
