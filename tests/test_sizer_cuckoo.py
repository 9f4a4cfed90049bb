"""Cuckoo Search: Mantegna's steps and a known-answer sphere function."""
import numpy as np
import pytest

from sizer.cuckoo import cuckoo_search, levy_steps, mantegna_sigma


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
