# sizer: PVT-aware Cuckoo Search for the pewlc core

`python3 -m sizer --out runs/sizer --workers N [--generations G] [--seed S] [--spec FILE] [--batch] [--random-start]`
(`make size` runs it with one worker per core). `--random-start` draws every first nest from the
Latin hypercube in the bounds; without it the first nest is the variables' `start` values
(runs/sizer/random/ is a run with it). The algorithm follows section 2.3 of the thesis
on Cuckoo Search for automated CMOS analog design. The fitness follows its section 4.2. The
corners follow its section 5.3.

- `spec.toml`: cells, search settings (N = 30, pa = 0.25, beta = 1.5, step scale 0.01, seed),
  corners (tt; ss 1.62 V -40 C with passives high; ff 1.98 V 85 C with passives low), targets
  with their sources, and variables. Each variable says which cell, instances (fnmatch
  patterns) and parameter it sets, with a scale and a finger width (nf = round(W / finger)).
- `candidate.spice` / `candidate.control`: the deck for one corner and the commands run for each
  candidate. These are an operating point, three AC checks and a 200 ns start-up transient.
- `cuckoo.py` is the search. `fitness.py` scores the worst corner of each target. `measure.py`
  holds the tank and start-up figures. `netlist.py` makes the sizer's copies of the cells and the
  corner model files. `ngspice.py` holds the workers and the three outcomes. `cli.py` is the
  command line and the records.

Records in `--out`: `best.json` (point, fitness, the figures of each corner, the worst corner of
each target), `best_figures.csv`, `convergence.csv`, `evaluations.csv`, `convergence.png`. They
are renamed into place only when the search ends. Scratch files go to `--out/work/`; don't commit
it. Each worker keeps one live `ngspice -p` per corner, one thread each.

## The search, and its benchmark

`cuckoo.py` starts from a Latin hypercube of nests (scipy.stats.qmc); each generation every nest
lays a Lévy-flight cuckoo that replaces it when better, then the nests are ranked and the worst
round(pa N) are abandoned and rebuilt by the biased walk from a surviving nest (its header gives the
equations and why the cuckoo is compared with its own nest). `measure.py` takes the tank frequency
from a cubic spline's root (scipy.interpolate) and the start-up envelope from the peaks of the
swing (scipy.signal.find_peaks). numpy and scipy are the only imports beyond the standard library,
and matplotlib draws the convergence plot.

`python3 -m sizer.benchmark` (`make sizer-bench`) runs the 9-variable shifted sphere (the sizer's
dimension) from ten fixed seeds: 9 of 10 reach fitness 1e-4 in 300 generations, and 10 of 10 reach
1e-6 in 500 (`python3 -m sizer.benchmark --generations 500 --tolerance 1e-6`), run on 2026-12-25;
the earlier search, which compared each cuckoo with a random nest and discovered single
coordinates, reached 1e-4 in 2 of 10 (the same seeds, 300 generations). tests/test_sizer_cuckoo.py
holds one known answer in 9 dimensions (seed 1, 500 generations, tolerance 1e-6).
