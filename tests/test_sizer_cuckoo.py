"""Cuckoo Search: Mantegna's steps and a known-answer sphere function."""
import numpy as np
import pytest

from sizer.cuckoo import abandon_worst, cuckoo_search, levy_steps, mantegna_sigma


def test_mantegna_sigma_for_beta_1_5():
    # sigma_u = [G(2.5) sin(0.75 pi) / (G(1.25) 1.5 2^0.25)]^(1/1.5) = 0.6966 (typed in by hand)
    assert mantegna_sigma(1.5) == pytest.approx(0.69657, abs=5e-5)
    # beta = 1: sigma_u = [G(2) sin(pi/2) / (G(1) * 1 * 1)] = 1
    assert mantegna_sigma(1.0) == pytest.approx(1.0, abs=1e-12)


def test_levy_steps_are_symmetric_with_a_tail_of_exponent_beta():
    steps = np.abs(levy_steps(np.random.default_rng(7), 2_000_000, 1.5))
    signed = levy_steps(np.random.default_rng(8), 400_000, 1.5)
    assert abs(np.median(signed)) < 0.01
    # P(|L| > x) ~ x^-beta far out: from 10 to 100 the tail falls by 10^-1.5 = 0.0316
    ratio = np.mean(steps > 100) / np.mean(steps > 10)
    assert ratio == pytest.approx(10 ** -1.5, rel=0.2)
    # the core is u's: the median of |L| is of order sigma_u, not sigma_u^2 or 2 sigma_u
    assert 0.4 < np.median(steps) < 1.0


def test_sphere_known_answer():
    # f = |x - c|^2 on [-5, 5]^3, optimum 0 at c; seed 1, 100 generations of 30 nests
    c = np.array([1.0, -2.0, 0.5])
    result = cuckoo_search(lambda x: np.sum((x - c) ** 2, axis=1), [-5] * 3, [5] * 3,
                           generations=100, seed=1)
    assert result.best_fitness < 1e-6
    assert np.max(np.abs(result.best_x - c)) < 1e-3
    assert len(result.history) == 101
    fits = [g.best_fitness for g in result.history]
    assert all(b <= a for a, b in zip(fits, fits[1:]))   # the best is never lost


def test_search_repeats_with_a_seed_and_stops_on_fitness():
    f = lambda x: np.sum(x ** 2, axis=1)
    a = cuckoo_search(f, [-1, -1], [1, 1], generations=5, seed=3)
    b = cuckoo_search(f, [-1, -1], [1, 1], generations=5, seed=3)
    assert np.array_equal(a.best_x, b.best_x) and a.evaluations == b.evaluations
    c = cuckoo_search(f, [-1, -1], [1, 1], generations=50, seed=3, fitness_stop=1e-2)
    assert c.stopped_by == "fitness" and c.best_fitness <= 1e-2 and len(c.history) < 51


def test_points_stay_in_bounds_and_infeasible_is_never_best():
    seen = []

    def f(x):
        seen.append(x.copy())
        out = np.sum((x - 2.0) ** 2, axis=1)      # optimum on the upper bound
        out[x[:, 0] > 1.9] = np.inf                # and infeasible next to it
        return out
    r = cuckoo_search(f, [0, 0], [2, 2], generations=20, seed=2)
    allx = np.vstack(seen)
    assert allx.min() >= 0 and allx.max() <= 2
    assert np.isfinite(r.best_fitness) and r.best_x[0] <= 1.9


@pytest.mark.parametrize("lower, upper, start", [([0, 1], [1, 1], None), ([0, 2], [1, 1], None),
                                                 ([0, 0], [1, 1], [0.5, 1.5])])
def test_bad_bounds_or_start_fail_before_any_evaluation(lower, upper, start):
    calls = []
    with pytest.raises(ValueError):
        cuckoo_search(lambda x: calls.append(1) or np.zeros(len(x)), lower, upper, start=start)
    assert calls == []


# --- the search in the sizer's own dimension, and the abandonment of the worst nests ----------

C9 = np.array([1.2, -2.5, 0.3, 2.9, -0.7, -1.8, 2.2, 0.05, -2.95])   # typed in: the optimum


def test_shifted_sphere_9d_known_answer():
    # f = |x - C9|^2 on [-5, 5]^9 (the sizer has 9 variables), 30 nests, seed 1.
    # Budget: 500 generations; tolerance: fitness 1e-6 (each variable within 1e-3 of C9).
    # The search must not stall: the best fitness falls tenfold or more from generation 100
    # to generation 200 (the earlier search, which let a cuckoo replace a random nest, moved
    # from 0.53 to 0.48 there on sizer/benchmark.py's seed-1 sphere, design notes 13).
    r = cuckoo_search(lambda x: np.sum((x - C9) ** 2, axis=1), [-5] * 9, [5] * 9,
                      generations=500, seed=1)
    fits = [g.best_fitness for g in r.history]
    assert fits[200] < fits[100] / 10
    assert r.best_fitness < 1e-6
    assert np.max(np.abs(r.best_x - C9)) < 1e-3
    assert r.evaluations == 30 + 500 * (29 + 8)    # 29 cuckoos (the best lays none), 8 rebuilt


@pytest.mark.parametrize("f", [np.array([5.0, 1.0, 9.0, 3.0, 7.0, 2.0, 8.0, 4.0]),
                               np.array([4.0, 8.0, 2.0, 7.0, 3.0, 9.0, 1.0, 5.0])])
def test_the_worst_fraction_is_abandoned_in_either_order(f):
    # 8 nests, pa = 0.25: the two worst (fitness 9 and 8) go, wherever they stand
    x = np.arange(16.0).reshape(8, 2)
    worst, rebuilt = abandon_worst(np.random.default_rng(4), x, f, 0.25)
    assert sorted(f[worst].tolist()) == [8.0, 9.0]
    assert rebuilt.shape == (2, 2)
    # an infeasible nest ranks last and is abandoned first
    g = f.copy()
    g[int(np.argmin(f))] = np.inf
    worst, _ = abandon_worst(np.random.default_rng(4), x, g, 0.25)
    assert np.inf in g[worst].tolist() and 9.0 in g[worst].tolist()


def test_rebuilt_nests_walk_from_survivors():
    # x_s + r (x_j - x_k): with the survivors at 0 and the abandoned far away at 100, every
    # rebuilt point lies in the survivors' reach, never at the abandoned nests' own place
    x = np.zeros((8, 3))
    x[[2, 6]] = 100.0
    f = np.array([1.0, 2.0, 50.0, 3.0, 4.0, 5.0, 60.0, 6.0])
    worst, rebuilt = abandon_worst(np.random.default_rng(5), x, f, 0.25)
    assert sorted(worst.tolist()) == [2, 6]
    assert np.all(np.abs(rebuilt) <= 100.0) and not np.any(np.all(rebuilt == 100.0, axis=1))


def test_best_nests_survive_and_worst_are_replaced_in_a_search():
    c = np.array([0.3, -0.2, 0.1])
    seen = []
    cuckoo_search(lambda x: np.sum((x - c) ** 2, axis=1), [-1] * 3, [1] * 3, generations=15,
                  seed=6, on_abandon=lambda t, x, f, w: seen.append((x, f, w)))
    assert len(seen) == 15
    for (x0, f0, w0), (x1, f1, _) in zip(seen, seen[1:]):
        kept = np.setdiff1d(np.arange(len(f0)), w0)
        assert len(w0) == 8 and np.all(f0[w0][:, None] >= f0[kept][None, :])   # the worst 8
        assert np.all(f1[kept] <= f0[kept])          # survivors are kept (or improved by a cuckoo)
        assert not np.any(np.all(x1[w0] == x0[w0], axis=1))   # every abandoned nest is rebuilt


def test_initial_nests_fill_a_latin_hypercube():
    from sizer.cuckoo import initial_nests
    x = initial_nests(np.random.default_rng(2), np.array([0.0, 10.0]), np.array([1.0, 30.0]), 10)
    # each variable's range in 10 equal strata, exactly one nest in each
    for col, lo, hi in ((0, 0.0, 1.0), (1, 10.0, 30.0)):
        strata = np.floor((x[:, col] - lo) / (hi - lo) * 10).astype(int)
        assert sorted(strata.tolist()) == list(range(10))


def test_pa_out_of_range_fails_before_any_evaluation():
    calls = []
    with pytest.raises(ValueError, match="pa"):
        cuckoo_search(lambda x: calls.append(1) or np.zeros(len(x)), [0, 0], [1, 1], pa=1.0)
    assert calls == []
