"""Benchmark of the search in the sizer's own dimension: the 9-variable shifted sphere
f = |x - c|^2 on [-5, 5]^9, c drawn uniform in [-3, 3]^9 from seed 100 + s, searched with seed s
for s = 1..10 (30 nests, pa = 0.25, the sizer's settings). A run succeeds when its best fitness
is 1e-4 or less after 300 generations (each variable within about 0.003 of c). Prints one line
a seed and the count; it is a figure for the README, not a pass bar.

python3 -m sizer.benchmark [--generations G] [--tolerance T]
"""
import argparse
import time

import numpy as np

from .cuckoo import cuckoo_search


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m sizer.benchmark")
    ap.add_argument("--generations", type=int, default=300)
    ap.add_argument("--tolerance", type=float, default=1e-4)
    args = ap.parse_args(argv)
    wins = 0
    t0 = time.process_time()
    for s in range(1, 11):
        c = np.random.default_rng(100 + s).uniform(-3, 3, 9)
        r = cuckoo_search(lambda x: np.sum((x - c) ** 2, axis=1), [-5] * 9, [5] * 9,
                          generations=args.generations, seed=s)
        h = [g.best_fitness for g in r.history]
        ok = r.best_fitness <= args.tolerance
        wins += ok
        print(f"seed {s:2d}: generation 100 {h[min(100, len(h) - 1)]:.3g}, "
              f"generation {args.generations} {r.best_fitness:.3g}, "
              f"{r.evaluations} evaluations, {'success' if ok else 'miss'}")
    print(f"success = {wins} of 10 (9-D shifted sphere, {args.generations} generations, "
          f"fitness {args.tolerance:g} or less; {time.process_time() - t0:.1f} s of CPU)")


if __name__ == "__main__":
    main()
