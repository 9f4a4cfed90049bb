# The first recorded sizer run

The first of the two recorded runs (the core's sizes come from the second: ../README.md) of the
Cuckoo Search (sizer/, after the thesis on Cuckoo Search for automated CMOS analog design,
sections 2.3, 4.2 and 5.3), made on the schematic with the kit's models:

    python3 -m sizer --out $PWD/runs/sizer --workers 6 --generations 8 --seed 1

- 30 nests, discovery fraction 0.25, Lévy steps (Mantegna, beta 1.5, scale 0.01), seed 1; each
  candidate at tt, ss_cold and ff_hot: operating point, AC checks (tank frequency at band codes 0 and
  15 at tail code 8; negative conductance at tail codes 15 and 8), a 200 ns start-up transient at
  tail code 15, band code 15 (sizer/candidate.spice, candidate.control).
- Variables and bounds: sizer/spec.toml. The bounds lie within about +-50% of the hand design
  (+-10% for the fixed capacitance and the MIM unit, which set the band edges), so that a short
  search could finish; the hand design was the first nest.
- It stopped by fitness (0: every target met at its worst corner) after generation 8: 472
  candidates, 1416 corner runs, 11.2 s of one core per candidate and corner, 45 minutes on 6 cores.
  Fitness per generation: convergence.csv and convergence.png; every candidate: evaluations.csv;
  the best point and its figures at each corner: best.json and best_figures.csv.
- Its best point, which the schematics carried until the second run: wp 232.27, lp 0.169, wn 47.63, ln 0.206, wcf 4.5 (its lower bound), wdac 62.15,
  wmim 6.973, wsw 29.19, lrt 11.42 (um). They carried it on the kit's 5 nm grid: each
  finger width rounded to 0.005 um, L to 0.005 um (0.17, 0.205), and the DAC's bits and the bank's
  switches built of equal unit fingers (32, 64, 128 units and 12, 24, 48 fingers where the sizer's
  own finger rule gave 31, 62, 124 and 11, 22, 44), at the same total widths.
- Its figures at its worst corners: band 0 at 2.607 GHz (ff_hot) and band 15 at 2.214 GHz (ss_cold)
  from the AC check at tail code 8; negative conductance 2.53 times the tank loss at tail code 15
  (ss_cold); settle 26 ns (ss_cold); full-scale swing at band 15 1.08 V (ss_cold); tail current
  3.80 to 3.86 mA.

An earlier run (the coil's noise then as trrandom, before design note 4) was stopped after two
generations without improvement on the hand design and is not recorded; work/ is scratch and is
not committed.
