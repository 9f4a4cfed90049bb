"""Cuckoo Search, after the thesis on Cuckoo Search for automated CMOS analog design, section 2.3
(equations 2.10 to 2.13, the flowchart of its figure 2.3 and the pseudocode of its figure 2.5).

Start: N nests spread over the bounds by a Latin hypercube (scipy.stats.qmc), so that every
variable's range is covered evenly from the first generation; an optional start point replaces the
first nest.

Each generation:
  1. Lévy flights (equations 2.10 to 2.12): every nest i lays a cuckoo around itself, scaled by
     its distance to the best nest, x' = x + 0.01 * L * (x - x_best) * N(0, 1), L by Mantegna's
     method. The cuckoo replaces the nest that laid it when it is better. The pseudocode of figure
     2.5 compares it with a random nest j instead; here that let near-copies of a few good nests
     take over the population, so that in some variables the nests' spread collapsed far below
     their distance to the optimum (9-D shifted sphere, generation 100: spread 0.001 against
     errors of 0.1 to 0.66 in four of nine variables). Both moves of the search are proportional
     to the nests' differences (x - x_best, x_j - x_k), so a collapsed variable can never move
     again, and the search stalled (best fitness 0.53 at generation 100, 0.48 at 200). The best
     nest itself does not move (x - x_best = 0) and is not evaluated again.
  2. Abandonment (figures 2.3 and 2.5, "abandon a fraction pa of worse nests and build new ones
     at new locations"): the nests are ranked by fitness and the worst round(pa * N) are
     abandoned, whatever their fitness, and rebuilt by the biased walk of equation 2.13 from a
     surviving nest, x' = x_s + r * (x_j - x_k): x_s one of the nests that were kept, x_j and x_k
     two different random nests, r uniform in (0, 1) per variable. The best nests always survive.
  3. The search stops after a number of generations or when the best fitness reaches a threshold
     (section 4.2).
With N = 30 and pa = 0.25 a generation evaluates 29 cuckoos and 8 rebuilt nests. New points are
clipped to the bounds. Fitness is minimised; an infeasible candidate has fitness +inf, so it ranks
last, is abandoned first and can never be best. One numpy Generator seeded once drives
everything, and candidates are evaluated in batches whose results do not depend on the order of
evaluation, so a run repeats exactly.
"""
from dataclasses import dataclass, field
from math import gamma, pi, sin

import numpy as np
from scipy.stats import qmc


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


def initial_nests(rng, lower, upper, nests):
    """N points of a Latin hypercube in the bounds: each variable's range cut in N equal strata,
    one nest in each (scipy.stats.qmc.LatinHypercube, drawn from rng)."""
    sample = qmc.LatinHypercube(d=lower.size, rng=rng).random(nests)
    return qmc.scale(sample, lower, upper)


def abandon_worst(rng, x, f, pa):
    """Indices of the round(pa * N) worst nests (ties keep the lower index), and the rebuilt
    points x_s + r * (x_j - x_k) for them, before clipping (equation 2.13 from a survivor)."""
    nests, dim = x.shape
    count = int(round(pa * nests))
    if count < 1:
        return np.empty(0, int), np.empty((0, dim))
    order = np.argsort(f, kind="stable")
    worst, kept = order[nests - count:], order[:nests - count]
    base = x[rng.choice(kept, count)]
    j = rng.integers(0, nests, count)
    k = (j + rng.integers(1, nests, count)) % nests        # k differs from j
    return worst, base + rng.random((count, dim)) * (x[j] - x[k])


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
                  on_generation=None, on_abandon=None):
    """Minimise evaluate(points) -> fitness array (one row a candidate, +inf when infeasible).

    lower, upper: bounds per variable; start: an optional point placed as the first nest (the
    rest fill a Latin hypercube). on_generation(Generation) is called after each generation;
    on_abandon(index, x, f, worst) before each abandonment, with the nests and fitnesses ranked
    there and the indices abandoned (for tests and records).
    """
    lower = np.asarray(lower, float)
    upper = np.asarray(upper, float)
    if lower.shape != upper.shape or lower.ndim != 1:
        raise ValueError("lower and upper must be 1-D and of the same length")
    if np.any(lower >= upper):
        raise ValueError("every lower bound must be below its upper bound")
    if nests < 4:
        raise ValueError("the walk needs at least 4 nests")
    if not 0.0 <= pa < 1.0:
        raise ValueError("the fraction abandoned, pa, must lie in [0, 1)")
    rng = np.random.default_rng(seed)
    dim = lower.size

    x = initial_nests(rng, lower, upper, nests)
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
        # 1. Lévy flights (equations 2.10 to 2.12); the best nest itself does not move.
        best = x[int(np.argmin(f))]
        step = step_scale * levy_steps(rng, (nests, dim), beta) * (x - best)
        cuckoos = np.clip(x + step * rng.normal(0.0, 1.0, (nests, dim)), lower, upper)
        laid = np.flatnonzero(np.any(cuckoos != x, axis=1))
        fc = np.asarray(evaluate(cuckoos[laid]), float) if laid.size else np.empty(0)
        infeasible = int(np.sum(~np.isfinite(fc)))
        better = fc < f[laid]
        x[laid[better]], f[laid[better]] = cuckoos[laid[better]], fc[better]
        # 2. Rank, abandon the worst fraction pa, rebuild them by the biased walk.
        worst, rebuilt = abandon_worst(rng, x, f, pa)
        if on_abandon is not None:
            on_abandon(t, x.copy(), f.copy(), worst.copy())
        if worst.size:
            rebuilt = np.clip(rebuilt, lower, upper)
            fr = np.asarray(evaluate(rebuilt), float)
            infeasible += int(np.sum(~np.isfinite(fr)))
            x[worst], f[worst] = rebuilt, fr
        evaluations += laid.size + worst.size
        gen = record(t, infeasible)
    else:
        if fitness_stop is not None and gen.best_fitness <= fitness_stop:
            stopped_by = "fitness"

    b = int(np.argmin(f))
    if not np.isfinite(f[b]):
        return SearchResult(None, float("inf"), evaluations, history, stopped_by)
    return SearchResult(x[b].copy(), float(f[b]), evaluations, history, stopped_by)
