"""Cuckoo Search, after the thesis on Cuckoo Search for automated CMOS analog design, section 2.3
(equations 2.8 to 2.13 and the pseudocode of its figure 2.5).

Each generation:
  1. every nest i lays a cuckoo by a Lévy flight around itself, scaled by its distance to the best
     nest (equations 2.10 and 2.11): x' = x + 0.01 * L * (x - x_best) * N(0, 1), L by Mantegna's
     method (equation 2.12); the cuckoo replaces a randomly chosen nest j when it is better
     (figure 2.5); the best nest itself does not move (x - x_best = 0);
  2. a host discovers each egg (each coordinate of each nest) with probability pa, the Heaviside
     gate H(pa - r) of equation 2.13; a nest with a discovered egg is abandoned and rebuilt by the
     biased local walk x' = x + r' * (x_j - x_k) on the discovered coordinates, r' uniform in
     (0, 1) per coordinate and drawn apart from the gate's r, x_j and x_k from two random
     permutations of the nests; the rebuilt nest is kept when it is better ("keep the best
     solutions", figure 2.5). Nests with no discovered egg are not moved and not re-evaluated;
  3. the search stops after a number of generations or when the best fitness reaches a threshold
     (section 4.2).
With N = 30, pa = 0.25 and D variables a generation evaluates 29 cuckoos (the best nest lays
none) and about 30 * (1 - 0.75^D) rebuilt nests (27 for D = 8). New points are clipped to the bounds. Fitness is
minimised; an infeasible candidate has fitness +inf, so it can never be best. One numpy Generator
seeded once drives everything, and candidates are evaluated in batches whose results do not depend
on the order of evaluation, so a run repeats exactly.
"""
from dataclasses import dataclass, field
from math import gamma, pi, sin

import numpy as np


def mantegna_sigma(beta):
    """sigma_u of Mantegna's method (the thesis, equation 2.12); 0.6966 for beta = 1.5."""
    num = gamma(1 + beta) * sin(pi * beta / 2)
    den = gamma((1 + beta) / 2) * beta * 2 ** ((beta - 1) / 2)
    return (num / den) ** (1 / beta)


def levy_steps(rng, shape, beta):
    """Lévy-distributed steps L = u / |v|^(1/beta), u ~ N(0, sigma_u^2), v ~ N(0, 1)."""
    u = rng.normal(0.0, mantegna_sigma(beta), shape)
    v = rng.normal(0.0, 1.0, shape)
    return u / np.abs(v) ** (1 / beta)


@dataclass
class Generation:
    index: int          # 0 is the initial population
    evaluations: int    # candidates evaluated so far, all generations
    infeasible: int     # infeasible candidates in this generation
    best_fitness: float
    best_x: np.ndarray


@dataclass
class SearchResult:
    best_x: np.ndarray          # None when no candidate was feasible
    best_fitness: float
    evaluations: int
    history: list = field(default_factory=list)   # one Generation each
    stopped_by: str = ""        # "generations" or "fitness"


def cuckoo_search(evaluate, lower, upper, *, start=None, nests=30, pa=0.25, beta=1.5,
                  step_scale=0.01, generations=60, fitness_stop=None, seed=1,
                  on_generation=None):
    """Minimise evaluate(points) -> fitness array (one row a candidate, +inf when infeasible).

    lower, upper: bounds per variable; start: an optional point placed as the first nest (the
    rest are uniform in the bounds). on_generation(Generation) is called after each generation.
    """
    lower = np.asarray(lower, float)
    upper = np.asarray(upper, float)
    if lower.shape != upper.shape or lower.ndim != 1:
        raise ValueError("lower and upper must be 1-D and of the same length")
    if np.any(lower >= upper):
        raise ValueError("every lower bound must be below its upper bound")
    if nests < 4:
        raise ValueError("the walk needs at least 4 nests")
    rng = np.random.default_rng(seed)
    dim = lower.size

    x = lower + rng.random((nests, dim)) * (upper - lower)
    if start is not None:
        start = np.asarray(start, float)
        if np.any(start < lower) or np.any(start > upper):
            raise ValueError("the start point lies outside the bounds")
        x[0] = start
    f = np.asarray(evaluate(x), float)
    evaluations = nests
    history = []

    def record(index, infeasible):
        b = int(np.argmin(f))
        gen = Generation(index, evaluations, infeasible, float(f[b]), x[b].copy())
        history.append(gen)
        if on_generation is not None:
            on_generation(gen)
        return gen

    gen = record(0, int(np.sum(~np.isfinite(f))))
    stopped_by = "generations"
    for t in range(1, generations + 1):
        if fitness_stop is not None and gen.best_fitness <= fitness_stop:
            stopped_by = "fitness"
            break
        # 1. Lévy flights (equations 2.10, 2.11); the best nest itself does not move.
        best = x[int(np.argmin(f))]
        step = step_scale * levy_steps(rng, (nests, dim), beta) * (x - best)
        cuckoos = np.clip(x + step * rng.normal(0.0, 1.0, (nests, dim)), lower, upper)
        targets = rng.integers(0, nests, nests)
        # A cuckoo that did not move (the best nest's) is no new point: a copy of the best
        # replacing another nest would only shrink the population's spread.
        laid = np.flatnonzero(np.any(cuckoos != x, axis=1))
        fc = np.asarray(evaluate(cuckoos[laid]), float) if laid.size else np.empty(0)
        infeasible = int(np.sum(~np.isfinite(fc)))
        for i, fi in zip(laid, fc):
            j = targets[i]
            if fi < f[j]:
                x[j], f[j] = cuckoos[i], fi
        # 2. Discovery and the biased walk (equation 2.13), kept when better.
        found = rng.random((nests, dim)) < pa
        walk = rng.random((nests, dim)) * (x[rng.permutation(nests)] - x[rng.permutation(nests)])
        rebuilt = np.clip(x + found * walk, lower, upper)
        moved = np.flatnonzero(np.any(rebuilt != x, axis=1))
        fr = np.asarray(evaluate(rebuilt[moved]), float) if moved.size else np.empty(0)
        infeasible += int(np.sum(~np.isfinite(fr)))
        better = fr < f[moved]
        x[moved[better]], f[moved[better]] = rebuilt[moved[better]], fr[better]
        evaluations += laid.size + moved.size
        gen = record(t, infeasible)
    else:
        if fitness_stop is not None and gen.best_fitness <= fitness_stop:
            stopped_by = "fitness"

    b = int(np.argmin(f))
    if not np.isfinite(f[b]):
        return SearchResult(None, float("inf"), evaluations, history, stopped_by)
    return SearchResult(x[b].copy(), float(f[b]), evaluations, history, stopped_by)
