# sizer: PVT-aware Cuckoo Search for the pewlc core

`python3 -m sizer --out runs/sizer --workers N [--generations G] [--seed S] [--spec FILE] [--batch]`
(`make size` runs it with one worker per core). The algorithm follows section 2.3 of the thesis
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
