"""Fitness and the worst-corner pick, with hand-computed values."""
import pytest

from sizer.fitness import Target, fitness, target_error, worst_corner


def test_target_error_hand_values():
    assert target_error("min", 2.6e9, 2.55e9) == pytest.approx(0.05 / 2.6, rel=1e-12)
    assert target_error("min", 2.6e9, 2.7e9) == 0.0            # met: no reward
    assert target_error("max", 75e-9, 90e-9) == pytest.approx(0.2, rel=1e-12)
    assert target_error("max", 75e-9, 60e-9) == 0.0
    # a negative limit is normalised by its size: value -3 against min -2 is 0.5 short
    assert target_error("min", -2.0, -3.0) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(ValueError):
        target_error("mid", 1.0, 1.0)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt"),
                                   ("ss_cold", "tt", "ff_hot")])
def test_worst_corner_in_any_order(order):
    values = {"tt": 2.64e9, "ss_cold": 2.55e9, "ff_hot": 2.70e9}
    ordered = {c: values[c] for c in order}
    assert worst_corner("min", ordered) == ("ss_cold", 2.55e9)    # smallest
    assert worst_corner("max", ordered) == ("ff_hot", 2.70e9)     # largest


def test_worst_corner_two_unequal_values_both_orders():
    assert worst_corner("min", {"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert worst_corner("min", {"b": 2.0, "a": 1.0}) == ("a", 1.0)
    assert worst_corner("max", {"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert worst_corner("max", {"b": 2.0, "a": 1.0}) == ("b", 2.0)
    # ties go to the name that sorts first, whatever the order
    assert worst_corner("min", {"b": 1.0, "a": 1.0})[0] == "a"


def test_fitness_hand_computed():
    targets = [Target("f_top", "f", "min", 2.6e9), Target("settle", "s", "max", 75e-9),
               Target("swing", "w", "min", 0.9), Target("tail", "i", "max", 4.2e-3)]
    figures = {
        "tt": {"f": 2.64e9, "s": 60e-9, "w": 1.00, "i": 4.0e-3},
        "ss_cold": {"f": 2.55e9, "s": 90e-9, "w": 0.72, "i": 3.9e-3},
        "ff_hot": {"f": 2.70e9, "s": 50e-9, "w": 1.10, "i": 4.1e-3},
    }
    # errors 0.05/2.6 = 0.0192308, 15/75 = 0.2, 0.18/0.9 = 0.2, 0 (met)
    # sqrt(0.0192308^2 + 0.04 + 0.04) = 0.2834958
    f, details = fitness(targets, figures)
    assert f == pytest.approx(0.2834958, abs=2e-7)
    assert [d["worst_corner"] for d in details] == ["ss_cold", "ss_cold", "ss_cold", "ff_hot"]
    assert [round(d["error"], 7) for d in details] == [0.0192308, 0.2, 0.2, 0.0]


def test_fitness_is_zero_when_all_met_and_needs_every_figure():
    t = [Target("swing", "w", "min", 0.9)]
    assert fitness(t, {"tt": {"w": 1.0}, "ss": {"w": 0.95}})[0] == 0.0
    with pytest.raises(KeyError):
        fitness(t, {"tt": {"w": 1.0}, "ss": {}})
