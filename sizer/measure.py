"""Figures from the data files that a candidate's ngspice run writes (sizer/candidate.control).

AC check: 1 A of AC current is injected into OUTP and drawn from OUTN with the coil in place, so
the total admittance across the tank is Y = 1 / vd (vd = v(outp) - v(outn)) and the coil's own is
Y_coil = i_coil / vd. The tank frequency is where Im(Y) crosses zero from inductive (< 0) to
capacitive (> 0); the core's negative conductance there is -Re(Y - Y_coil) (the pair, bank and
loads together), compared with the coil's parallel loss Re(Y_coil) = Rs / (Rs^2 + (w L)^2), about
Rs / (w L)^2.

Start-up: settle is the time after the EN edge from which the envelope of the differential swing
(the peaks of its magnitude) stays within a tolerance (10%) of its final value; swing is that
final value (differential peak).
"""
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import find_peaks

from . import SizerError


def read_table(path, columns):
    """Read a wrdata file (one header line of names, then numbers); every value must be finite."""
    try:
        with open(path) as fh:
            header = fh.readline()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as exc:
        raise SizerError(f"cannot read ngspice data file {path}: {exc}") from None
    if not header.split() or not rows:
        raise SizerError(f"ngspice data file {path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SizerError(f"ngspice data file {path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise SizerError(f"ngspice data file {path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SizerError(f"ngspice data file {path} holds NaN or infinite values")
    return data


def tank_figures(freq, vd, icoil):
    """Tank frequency, negative conductance, coil loss and their ratio from an AC sweep.

    freq: Hz, rising; vd, icoil: complex arrays. The crossing of Im(Y) from inductive to
    capacitive is the first rising root of a cubic spline through Im(Y) (scipy.interpolate), and
    the conductances are read from splines at that frequency. When Im(Y) does not cross zero in
    the sweep the resonance lies outside it and the frequency is clamped to the nearer end (a
    finite penalty that points the right way): still inductive at the top means a resonance above
    the sweep.
    """
    freq = np.asarray(freq, float)
    y = 1.0 / np.asarray(vd, complex)
    ycoil = np.asarray(icoil, complex) / np.asarray(vd, complex)
    susceptance = CubicSpline(freq, y.imag)
    roots = susceptance.roots(extrapolate=False)
    rising = [r for r in np.atleast_1d(roots) if susceptance(r, 1) > 0]
    if rising:
        f0 = float(rising[0])
    else:
        f0 = float(freq[-1] if y.imag[-1] < 0 else freq[0])
    gneg = float(CubicSpline(freq, -(y - ycoil).real)(f0))
    gloss = float(CubicSpline(freq, ycoil.real)(f0))
    return {"f": f0, "gneg": gneg, "gloss": gloss, "ratio": gneg / gloss}


def envelope(t, v, step=1e-12):
    """Envelope of an oscillation: the heights and times of the peaks of |v| (scipy.signal's
    find_peaks), one each half period. The waveform is resampled on a uniform grid of `step`
    first, so that uneven simulator steps weigh nothing."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = int(np.floor((t[-1] - t[0]) / step + 1e-9))
    if n < 3:
        raise SizerError("the start-up waveform is shorter than three resampling steps")
    grid = t[0] + np.arange(n + 1) * step
    u = np.abs(np.interp(grid, t, v))
    peaks, _ = find_peaks(u)
    return grid[peaks], u[peaks]


def startup_figures(t, v, t_edge, window, tolerance=0.10, final_span=10e-9, floor=0.01):
    """Settle time and final swing of a start-up transient.

    t, v: time and differential voltage; t_edge: the EN edge; window: the span scored after it.
    Final value: the mean envelope (peaks of |v|) over the last final_span of the window.
    Settle: the time, from the edge, of the last envelope peak outside final * (1 +- tolerance)
    (0 if none). A final swing below `floor` (volts) means nothing oscillated: swing 0 and
    settle = window, a finite penalty (design review R9).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t[-1] < t_edge + window * (1 - 1e-6):
        raise SizerError(f"the start-up transient ends at {t[-1]:.4g} s, before edge + window")
    keep = t >= t_edge
    times, peaks = envelope(np.concatenate(([t_edge], t[keep])),
                            np.concatenate(([np.interp(t_edge, t, v)], v[keep])))
    times = times - t_edge
    inside = times <= window * (1 + 1e-9)
    times, peaks = times[inside], peaks[inside]
    last = times > window - final_span
    if not np.any(last):
        return {"settle": float(window), "swing": 0.0, "oscillates": 0.0}
    final = float(peaks[last].mean())
    if final < floor:
        return {"settle": float(window), "swing": 0.0, "oscillates": 0.0}
    outside = np.flatnonzero(np.abs(peaks - final) > tolerance * final)
    settle = float(times[outside[-1]]) if outside.size else 0.0
    return {"settle": settle, "swing": final, "oscillates": 1.0}
