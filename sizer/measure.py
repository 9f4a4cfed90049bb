"""Figures from the data files that a candidate's ngspice run writes (sizer/candidate.control).

AC check: 1 A of AC current is injected into OUTP and drawn from OUTN with the coil in place, so
the total admittance across the tank is Y = 1 / vd (vd = v(outp) - v(outn)) and the coil's own is
Y_coil = i_coil / vd. The tank frequency is where Im(Y) crosses zero from inductive (< 0) to
capacitive (> 0); the core's negative conductance there is -Re(Y - Y_coil) (the pair, bank and
loads together), compared with the coil's parallel loss Re(Y_coil) = Rs / (Rs^2 + (w L)^2), about
Rs / (w L)^2.

Start-up: settle is the time after the EN edge from which the envelope of the differential swing
stays within a tolerance (10%) of its final value; swing is that final value (differential peak).
"""
import numpy as np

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

    freq: Hz, rising; vd, icoil: complex arrays. When Im(Y) does not cross zero in the sweep the
    resonance lies outside it and the frequency is clamped to the nearer end (a finite penalty
    that points the right way): still inductive at the top means a resonance above the sweep.
    """
    freq = np.asarray(freq, float)
    y = 1.0 / np.asarray(vd, complex)
    ycoil = np.asarray(icoil, complex) / np.asarray(vd, complex)
    b = y.imag
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if rising.size:
        i = rising[0]
        a = -b[i] / (b[i + 1] - b[i])           # linear interpolation of the crossing
        f0 = freq[i] + a * (freq[i + 1] - freq[i])
    else:
        i, a = (len(freq) - 2, 1.0) if b[-1] < 0 else (0, 0.0)
        f0 = freq[i] + a * (freq[i + 1] - freq[i])
    gcore = -(y - ycoil).real
    gneg = gcore[i] + a * (gcore[i + 1] - gcore[i])
    gloss = ycoil.real[i] + a * (ycoil.real[i + 1] - ycoil.real[i])
    return {"f": f0, "gneg": gneg, "gloss": gloss, "ratio": gneg / gloss}


def envelope(t, v, block):
    """Peak of |v| in consecutive blocks of length `block`; returns block end times and peaks.

    The waveform is resampled on a uniform grid of block/200 first, so that uneven simulator
    steps weigh nothing. A block should hold at least two periods of the oscillation.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = int(np.floor((t[-1] - t[0]) / block + 1e-9))
    if n < 1:
        raise SizerError("the start-up waveform is shorter than one envelope block")
    grid = t[0] + np.arange(n * 200 + 1) * (block / 200)
    u = np.abs(np.interp(grid, t, v))
    peaks = u[:-1].reshape(n, 200).max(axis=1)
    ends = t[0] + block * np.arange(1, n + 1)
    return ends, peaks


def startup_figures(t, v, t_edge, window, tolerance=0.10, block=1e-9, final_span=10e-9,
                    floor=0.01):
    """Settle time and final swing of a start-up transient.

    t, v: time and differential voltage; t_edge: the EN edge; window: the span scored after it.
    Final value: the mean envelope over the last final_span of the window. Settle: end of the
    last envelope block outside final * (1 +- tolerance), measured from the edge (0 if none).
    A final swing below `floor` (volts) means nothing oscillated: swing 0 and settle = window,
    a finite penalty (design review R9).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t[-1] < t_edge + window * (1 - 1e-6):
        raise SizerError(f"the start-up transient ends at {t[-1]:.4g} s, before edge + window")
    keep = t >= t_edge
    ends, peaks = envelope(np.concatenate(([t_edge], t[keep])),
                           np.concatenate(([np.interp(t_edge, t, v)], v[keep])), block)
    ends, peaks = ends - t_edge, peaks
    inside = ends <= window * (1 + 1e-9)
    ends, peaks = ends[inside], peaks[inside]
    last = ends > window - final_span - 1e-15
    final = float(peaks[last].mean())
    if final < floor:
        return {"settle": float(window), "swing": 0.0, "oscillates": 0.0}
    outside = np.flatnonzero(np.abs(peaks - final) > tolerance * final)
    settle = float(ends[outside[-1]]) if outside.size else 0.0
    return {"settle": settle, "swing": final, "oscillates": 1.0}
