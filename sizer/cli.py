"""python3 -m sizer --out runs/sizer --workers N [--generations G] [--seed S] [--spec FILE]

Sizes the core by Cuckoo Search (sizer/cuckoo.py) over the corners of the spec (sizer/spec.toml),
each candidate run in ngspice at every corner (sizer/ngspice.py), fitness from the worst corner
of each target (sizer/fitness.py). Records in --out: best.json (point, fitness, figures of each
corner, worst corner of each target), best_figures.csv, convergence.csv (fitness per generation),
evaluations.csv (every candidate) and convergence.png. They are written to temporary files and
renamed only when the search has ended well, so a bad input or a failed run overwrites nothing.
Scratch files (decks, logs, waveforms) go to --out/work/. The first nest is the spec's start point
(its variables' `start` values) unless --random-start is given: then every first nest comes from
the Latin hypercube in the bounds.
"""
import argparse
import csv
import fnmatch
import json
import os
import queue
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from string import Template

import numpy as np

from . import SizerError
from . import spec as specmod
from .cuckoo import cuckoo_search
from .fitness import fitness
from .netlist import corner_models, parametrize
from .ngspice import SPICEINIT, Worker

HERE = os.path.dirname(os.path.abspath(__file__))


def build_cells(spec):
    """The sizer's copy of the cells and, per variable, the parameters it sets:
    returns (netlist text, [[(param name, scale, finger or 0, kind)], ...] per variable)."""
    edits = {c: [] for c in spec.cells}
    for v in spec.variables:
        for u in v.uses:
            for pat in u.instances:
                edits[u.cell].append((pat, u.param))
                if u.finger > 0:
                    edits[u.cell].append((pat, "nf"))
    texts, made = [], {}
    for cell, path in spec.cells.items():
        text = open(path).read()
        if edits[cell]:
            text, made[cell] = parametrize(text, cell, edits[cell])
        texts.append(f"* {cell}: the sizer's copy of {path}\n{text}")
    setters, owner = [], {}
    for v in spec.variables:
        mine = []
        for u in v.uses:
            for name, (inst, param) in made[u.cell].items():
                if not any(fnmatch.fnmatch(inst.lower(), p.lower()) for p in u.instances):
                    continue
                if param == u.param or (param == "nf" and u.finger > 0):
                    if name in owner and owner[name] != v.name:
                        raise SizerError(f"{name} is set by both {owner[name]} and {v.name}")
                    owner[name] = v.name
                    mine.append((name, u.scale, u.finger, param))
        setters.append(mine)
    return "\n".join(texts), setters


def instance_values(x, setters):
    """Global parameter values for one point: W or L = value * scale, nf from the finger width."""
    values = {}
    for xv, mine in zip(x, setters):
        for name, scale, finger, param in mine:
            if param == "nf":
                values[name] = max(1, int(round(xv * scale / finger)))
            else:
                values[name] = xv * scale
    return values


def prepare(spec, work, workers, seed, batch):
    """Write the shared files and one folder per worker and corner; return the workers."""
    if os.path.isdir(work):
        shutil.rmtree(work)
    common = os.path.join(work, "common")
    os.makedirs(common)
    cells, setters = build_cells(spec)
    with open(os.path.join(common, "cells.spice"), "w") as fh:
        fh.write(cells)
    coil = open(spec.coil).read()
    with open(os.path.join(common, "coil.spice"), "w") as fh:
        fh.write(f"* the sizer's copy of {spec.coil}\n" + coil)
    deck_t = Template(open(os.path.join(HERE, "candidate.spice")).read())
    control = open(os.path.join(HERE, "candidate.control")).read()
    start = instance_values([v.start for v in spec.variables], setters)
    params = "\n".join(f".param {k}={v:.6g}" for k, v in start.items())
    for c in spec.corners:
        with open(os.path.join(common, f"models_{c.name}.spice"), "w") as fh:
            fh.write(corner_models(spec.models, c.section, c.passives))
    pool = []
    for w in range(workers):
        decks = {}
        for c in spec.corners:
            d = os.path.join(work, f"w{w}", c.name)
            os.makedirs(d)
            with open(os.path.join(d, ".spiceinit"), "w") as fh:
                fh.write(SPICEINIT)
            deck = os.path.join(d, "deck.spice")
            with open(deck, "w") as fh:
                fh.write(deck_t.substitute(
                    corner=c.name, section=c.section, vdd=f"{c.vdd:g}", temp=f"{c.temp:g}",
                    models=os.path.join(common, f"models_{c.name}.spice"),
                    cells=os.path.join(common, "cells.spice"),
                    coil=os.path.join(common, "coil.spice"), params=params))
            decks[c.name] = deck
        pool.append(Worker(os.path.join(work, f"w{w}"), decks, control,
                           {c.name: c.vdd for c in spec.corners}, spec.run, seed, batch))
    return pool, setters


class Evaluator:
    """Runs candidates at every corner on the worker pool; keeps every evaluation."""

    def __init__(self, spec, pool, setters):
        self.spec = spec
        self.setters = setters
        self.idle = queue.Queue()
        for w in pool:
            self.idle.put(w)
        self.executor = ThreadPoolExecutor(len(pool))
        self.rows = []       # one dict per candidate

    def _task(self, corner, values):
        w = self.idle.get()
        try:
            return w.evaluate(corner, values)
        finally:
            self.idle.put(w)

    def __call__(self, points):
        points = np.atleast_2d(points)
        corners = [c.name for c in self.spec.corners]
        jobs = [[self.executor.submit(self._task, c, instance_values(x, self.setters))
                 for c in corners] for x in points]
        out = np.empty(len(points))
        for n, (x, row) in enumerate(zip(points, jobs)):
            results = {c: j.result() for c, j in zip(corners, row)}   # re-raises SizerError
            bad = [f"{c}: {r[1]}" for c, r in results.items() if r[0] == "infeasible"]
            record = {"x": [float(v) for v in x], "outcome": "infeasible" if bad else "result"}
            if bad:
                out[n] = np.inf
                record.update(fitness=float("inf"), reason="; ".join(bad))
            else:
                figs = {c: r[1] for c, r in results.items()}
                out[n], details = fitness(self.spec.targets, figs)
                record.update(fitness=float(out[n]), figures=figs, details=details)
            self.rows.append(record)
        return out

    def close(self):
        self.executor.shutdown(cancel_futures=True)


def write_records(out, spec, result, evaluator, history, info):
    """Write every record to a temporary name first, then rename them all."""
    names = [v.name for v in spec.variables]
    best = None
    if result.best_x is not None:
        best = next(r for r in evaluator.rows
                    if r["outcome"] == "result" and np.array_equal(r["x"], result.best_x))
    files = {}
    files["best.json"] = json.dumps({
        "fitness": result.best_fitness if best else None,
        "point": {n: v for n, v in zip(names, best["x"])} if best else None,
        "units": {v.name: v.unit for v in spec.variables},
        "figures": best["figures"] if best else None,
        "targets": best["details"] if best else None,
        "stopped_by": result.stopped_by, "evaluations": result.evaluations, **info,
    }, indent=2) + "\n"
    if best:
        figs = sorted({k for f in best["figures"].values() for k in f})
        rows = [["corner"] + figs] + [[c] + [f"{best['figures'][c][k]:.6g}" for k in figs]
                                      for c in best["figures"]]
        files["best_figures.csv"] = "\n".join(",".join(r) for r in rows) + "\n"
    conv = [["generation", "evaluations", "infeasible", "best_fitness"] + names]
    conv += [[str(g.index), str(g.evaluations), str(g.infeasible), f"{g.best_fitness:.6g}"]
             + [f"{v:.6g}" for v in g.best_x] for g in history]
    files["convergence.csv"] = "\n".join(",".join(r) for r in conv) + "\n"
    ev = [["candidate", "outcome", "fitness"] + names]
    ev += [[str(i), r["outcome"], f"{r['fitness']:.6g}"] + [f"{v:.6g}" for v in r["x"]]
           for i, r in enumerate(evaluator.rows)]
    files["evaluations.csv"] = "\n".join(",".join(r) for r in ev) + "\n"
    os.makedirs(out, exist_ok=True)
    tmp = []
    for name, text in files.items():
        path = os.path.join(out, f".{name}.tmp")
        with open(path, "w") as fh:
            fh.write(text)
        tmp.append((path, os.path.join(out, name)))
    png = os.path.join(out, ".convergence.png.tmp")
    plot_convergence(history, png)
    tmp.append((png, os.path.join(out, "convergence.png")))
    for src, dst in tmp:
        os.replace(src, dst)


def plot_convergence(history, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    gens = [g.index for g in history]
    fit = [g.best_fitness if np.isfinite(g.best_fitness) else np.nan for g in history]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogy(gens, np.maximum(fit, 1e-6), marker=".")
    ax.set_xlabel("generation")
    ax.set_ylabel("best fitness (floor 1e-6)")
    ax.set_title("pewlc sizer: Cuckoo Search convergence")
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, format="png")
    plt.close(fig)


def search_start(spec, random_start):
    """The point given to the search as its first nest: the variables' start values, or None
    (--random-start: every first nest from the Latin hypercube in the bounds)."""
    return None if random_start else [v.start for v in spec.variables]


def parser():
    ap = argparse.ArgumentParser(prog="python3 -m sizer", description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="folder for the records (runs/sizer)")
    ap.add_argument("--workers", type=int, required=True, help="ngspice workers (cores)")
    ap.add_argument("--generations", type=int, help="override [search] generations")
    ap.add_argument("--seed", type=int, help="override [search] seed")
    ap.add_argument("--spec", default=os.path.join(HERE, "spec.toml"), help="sizer spec (TOML)")
    ap.add_argument("--batch", action="store_true",
                    help="one ngspice -b per candidate and corner instead of live processes")
    ap.add_argument("--random-start", action="store_true",
                    help="every first nest from the Latin hypercube in the bounds, none from the "
                         "variables' start values")
    return ap


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return run(args)
    except SizerError as exc:
        print(f"sizer: error: {exc}", file=sys.stderr)
        return 2


def run(args):
    if args.workers < 1:
        raise SizerError("--workers must be 1 or more")
    spec = specmod.load(args.spec)
    if shutil.which("ngspice") is None:
        raise SizerError("ngspice is not installed")
    s = spec.search
    generations = s["generations"] if args.generations is None else args.generations
    seed = s["seed"] if args.seed is None else args.seed
    if generations < 0:
        raise SizerError("--generations must be 0 or more")
    args.out = os.path.abspath(args.out)  # ngspice runs in the workers' folders: no relative paths
    work = os.path.join(args.out, "work")
    pool, setters = prepare(spec, work, args.workers, seed, args.batch)
    evaluator = Evaluator(spec, pool, setters)
    history = []
    t0 = time.monotonic()

    def progress(g):
        history.append(g)
        print(f"generation {g.index:3d}: {g.evaluations:5d} evaluations, best fitness "
              f"{g.best_fitness:.4g}, {g.infeasible} infeasible, "
              f"{time.monotonic() - t0:.0f} s", flush=True)

    try:
        result = cuckoo_search(
            evaluator, [v.lower for v in spec.variables], [v.upper for v in spec.variables],
            start=search_start(spec, args.random_start), nests=s["nests"], pa=s["pa"],
            beta=s["beta"], step_scale=s["step_scale"], generations=generations,
            fitness_stop=s.get("fitness_stop"), seed=seed, on_generation=progress)
    finally:
        evaluator.close()
        for w in pool:
            w.close()
    runs = sum(w.runs for w in pool)
    busy = sum(w.seconds for w in pool)
    info = {"seed": seed, "generations": generations, "workers": args.workers,
            "mode": "batch" if args.batch else "pipe", "random_start": args.random_start,
            "corner_runs": runs,
            "seconds_per_corner_run": round(busy / runs, 3) if runs else None,
            "wall_seconds": round(time.monotonic() - t0, 1),
            "spec": os.path.relpath(spec.path)}
    write_records(args.out, spec, result, evaluator, history, info)
    if result.best_x is None:
        print("sizer: no feasible candidate was found", file=sys.stderr)
        return 1
    print(f"best fitness {result.best_fitness:.4g} after {result.evaluations} evaluations; "
          f"{info['seconds_per_corner_run']} s per candidate and corner; records in {args.out}")
    return 0
