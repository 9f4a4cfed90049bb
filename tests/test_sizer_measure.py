"""Measurements with known answers: the AC check on an analytic tank, start-up on a synthetic
envelope."""
import numpy as np
import pytest

from sizer import SizerError
from sizer.measure import read_table, startup_figures, tank_figures

L, RS, C = 2e-9, 3.08, 2.107e-12


def analytic_tank(gn, freq=np.linspace(1.5e9, 3.5e9, 801)):
    """Coil (L + Rs) in parallel with C and a negative conductance -gn, 1 A injected."""
    w = 2 * np.pi * freq
    ycoil = 1 / (RS + 1j * w * L)
    y = ycoil + 1j * w * C - gn
    vd = 1 / y
    return freq, vd, vd * ycoil


def test_tank_frequency_and_margin_known_answer():
    w0 = np.sqrt(1 / (L * C) - (RS / L) ** 2)     # Im(Y) = 0 of the analytic tank
    gloss = RS / (RS ** 2 + (w0 * L) ** 2)         # about Rs / (w L)^2 = 3.25 mS
    fig = tank_figures(*analytic_tank(2.5 * gloss))
    assert fig["f"] == pytest.approx(w0 / (2 * np.pi), rel=2e-5)   # 2.4394 GHz, within 50 kHz
    assert fig["gloss"] == pytest.approx(gloss, rel=1e-4)
    assert fig["gneg"] == pytest.approx(2.5 * gloss, rel=1e-4)
    assert fig["ratio"] == pytest.approx(2.5, rel=1e-4)
    # a lossy core (positive conductance) gives a negative margin, not a positive one
    assert tank_figures(*analytic_tank(-gloss))["ratio"] == pytest.approx(-1.0, rel=1e-4)


def test_tank_out_of_sweep_is_clamped_toward_the_resonance():
    freq = np.linspace(1.5e9, 2.0e9, 201)           # resonance (2.45 GHz) above the sweep
    assert tank_figures(*analytic_tank(0.0, freq))["f"] == pytest.approx(2.0e9)
    freq = np.linspace(3.0e9, 3.5e9, 201)           # below the sweep
    assert tank_figures(*analytic_tank(0.0, freq))["f"] == pytest.approx(3.0e9)


def synthetic_startup(tau=20e-9, amp=1.2, f=2.4e9, t_edge=1e-9, stop=201e-9):
    t = np.concatenate((np.linspace(0, t_edge, 50), t_edge + np.cumsum(
        np.random.default_rng(1).uniform(2e-12, 10e-12, 40000))))
    t = np.append(t[t < stop], stop)
    env = np.where(t > t_edge, amp * (1 - np.exp(-(t - t_edge) / tau)), 0.0)
    return t, env * np.sin(2 * np.pi * f * t)


def test_startup_known_answer():
    # envelope 1.2 (1 - exp(-t/20 ns)) reaches 90% at 20 ns * ln 10 = 46.05 ns after the edge
    t, v = synthetic_startup()
    fig = startup_figures(t, v, 1e-9, 200e-9, 0.10)
    assert fig["swing"] == pytest.approx(1.2, rel=2e-3)    # differential peak, not peak-to-peak
    assert fig["settle"] == pytest.approx(46.05e-9, abs=1.5e-9)
    assert fig["oscillates"] == 1.0


def test_startup_overshoot_counts_until_it_is_back_inside():
    t, v = synthetic_startup()
    # 40% too high until 120 ns after the edge, then at the final value
    v = np.where((t > 1e-9) & (t < 121e-9), 1.4, 1.0) * v
    assert startup_figures(t, v, 1e-9, 200e-9)["settle"] == pytest.approx(120e-9, abs=1.5e-9)


def test_no_oscillation_scores_the_window_and_no_swing():
    t = np.linspace(0, 201e-9, 20101)
    v = 50e-6 * np.random.default_rng(2).normal(size=t.size)   # the coil's noise only
    assert startup_figures(t, v, 1e-9, 200e-9) == {"settle": 200e-9, "swing": 0.0,
                                                    "oscillates": 0.0}


def test_short_waveform_is_an_error():
    t = np.linspace(0, 100e-9, 1000)
    with pytest.raises(SizerError, match="before edge"):
        startup_figures(t, np.sin(t * 1e10), 1e-9, 200e-9)


def test_read_table_rejects_bad_files(tmp_path):
    good = tmp_path / "g.dat"
    good.write_text(" time vd\n 0 0\n 1e-9 0.5\n")
    assert read_table(good, 2).shape == (2, 2)
    for name, text in [("nan", " time vd\n 0 nan\n"), ("word", " time vd\n 0 0.5x\n"),
                       ("empty", ""), ("cols", " time vd\n 0 1 2\n")]:
        p = tmp_path / f"{name}.dat"
        p.write_text(text)
        with pytest.raises(SizerError):
            read_table(p, 2)
    with pytest.raises(SizerError, match="cannot read"):
        read_table(tmp_path / "absent.dat", 2)
