"""Fitness of a candidate from its figures at each corner.

The thesis on Cuckoo Search for automated CMOS analog design, section 4.2 (equation 4.1), takes
fitness = sqrt(sum_j e_j^2) with e_j the error of specification j normalised to its desired value;
section 5.3 asks for the worst case over the PVT corners. Here a met target has no error (a
candidate is not rewarded for beating a target), and each target is taken at its worst corner:
    min target t (value must be >= t):  e = max(0, (t - v) / |t|), v the smallest over corners
    max target t (value must be <= t):  e = max(0, (v - t) / |t|), v the largest over corners
"""
from dataclasses import dataclass
from math import isfinite, sqrt

KINDS = ("min", "max")


@dataclass(frozen=True)
class Target:
    name: str       # label of the target, unique
    figure: str     # the figure it reads (a key of the corner's figures)
    kind: str       # "min": value >= limit; "max": value <= limit
    limit: float
    source: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"target {self.name}: kind must be min or max, not {self.kind!r}")
        if not isfinite(self.limit) or self.limit == 0:
            raise ValueError(f"target {self.name}: the limit must be finite and non-zero")


def target_error(kind, limit, value):
    """Normalised error of one value against one target: 0 when met."""
    if kind == "min":
        return max(0.0, (limit - value) / abs(limit))
    if kind == "max":
        return max(0.0, (value - limit) / abs(limit))
    raise ValueError(f"kind must be min or max, not {kind!r}")


def worst_corner(kind, values):
    """The worst corner for one target: values maps corner name -> value.

    For a min target the worst is the smallest value, for a max target the largest. Ties go
    to the corner whose name sorts first, so the pick never depends on the order of the corners.
    Returns (corner, value).
    """
    if not values:
        raise ValueError("no corners to pick from")
    if kind == "min":
        key = lambda c: (values[c], c)
    elif kind == "max":
        key = lambda c: (-values[c], c)
    else:
        raise ValueError(f"kind must be min or max, not {kind!r}")
    corner = min(values, key=key)
    return corner, values[corner]


def fitness(targets, figures):
    """Fitness from figures: corner name -> {figure name -> value}.

    Returns (fitness, details) where details lists, per target, the worst corner, its value
    and its normalised error.
    """
    details = []
    total = 0.0
    for t in targets:
        values = {}
        for corner, figs in figures.items():
            if t.figure not in figs:
                raise KeyError(f"corner {corner} has no figure {t.figure} (target {t.name})")
            values[corner] = figs[t.figure]
        corner, value = worst_corner(t.kind, values)
        e = target_error(t.kind, t.limit, value)
        total += e * e
        details.append({"target": t.name, "figure": t.figure, "kind": t.kind, "limit": t.limit,
                        "worst_corner": corner, "value": value, "error": e})
    return sqrt(total), details
