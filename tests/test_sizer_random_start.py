"""--random-start: the first nests, on the search alone (no ngspice), with the sizer's own bounds
and start point (sizer/spec.toml, read without the spec's file checks)."""
import pathlib
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from sizer.cli import parser, search_start
from sizer.cuckoo import cuckoo_search

SPEC = pathlib.Path(__file__).parent.parent / "sizer" / "spec.toml"


def sizer_spec():
    raw = tomllib.loads(SPEC.read_text())
    variables = [SimpleNamespace(name=v["name"], lower=float(v["lower"]), upper=float(v["upper"]),
                                 start=float(v["start"])) for v in raw["variable"]]
    return SimpleNamespace(variables=variables, search=raw["search"])


def first_nests(argv, seed):
    """The nests the search evaluates first, for the command line argv."""
    args = parser().parse_args(["--out", "x", "--workers", "1"] + argv)
    spec = sizer_spec()
    batches = []

    def evaluate(x):
        batches.append(np.array(x, copy=True))
        return np.zeros(len(x))
    cuckoo_search(evaluate, [v.lower for v in spec.variables], [v.upper for v in spec.variables],
                  start=search_start(spec, args.random_start), nests=spec.search["nests"],
                  generations=0, seed=seed)
    assert len(batches) == 1
    return spec, batches[0]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_start_takes_no_nest_from_the_start_point(seed):
    spec, x = first_nests(["--random-start"], seed)
    start = np.array([v.start for v in spec.variables])
    lower = np.array([v.lower for v in spec.variables])
    upper = np.array([v.upper for v in spec.variables])
    assert x.shape == (spec.search["nests"], len(spec.variables))
    assert not np.any(np.all(x == start, axis=1))          # no nest is the start point
    assert np.all(x >= lower) and np.all(x <= upper)        # every nest lies in the bounds
    # a Latin hypercube: each variable's range in N strata, one nest in each
    n = len(x)
    strata = np.floor((x - lower) / (upper - lower) * n).astype(int)
    for col in strata.T:
        assert sorted(col.tolist()) == list(range(n))


@pytest.mark.parametrize("seed", [1, 3])
def test_without_the_option_the_start_point_is_a_first_nest(seed):
    spec, x = first_nests([], seed)
    start = np.array([v.start for v in spec.variables])
    assert np.any(np.all(x == start, axis=1))
    assert parser().parse_args(["--out", "x", "--workers", "1"]).random_start is False
