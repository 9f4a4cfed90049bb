#!/usr/bin/env python3
"""The generator of the datasheet's PNGs (docs/datasheet/*.png). Nothing else writes them.

Reads:
  --model DIR     DIR/parameters.csv: the Verilog-A model's parameters per corner (tt, ss_cold,
                  ff_hot) and code 0..15: f_hz and r (tail-current scale) per band code (the extracted core's band
                  sweep at tail code 8), a_v per tail code (its tail sweep at band code 8).
                  Default: runs/model.
  --signoff DIR   a sign-off folder (build/signoff/pewlc, as `signoff run signoff/pewlc.toml`
                  leaves it): DIR/spec/values.csv (the rows' figures), the run.log of
                  DIR/spec/startup/<corner>/ for tt, ss_cold and ff_hot ("envelope:" lines of
                  benches/startup.sp) and of DIR/spec/whole/tt/ ("trial:" and "traj:" lines of
                  benches/whole_measure.spice), and each run folder's cells.spice (which cells
                  were extracted, which schematic). Default: build/signoff/pewlc.
  --out DIR       where the PNGs go. Default: docs/datasheet.
  --label TEXT    how the captions name the sign-off run (a run made in another clone, say).
  (Defaults are relative to the project's root; paths given are relative to the working folder.)

Writes (800 x 500 px each):
  freq_per_band.png   frequency against band code, every corner, with the 2.30 / 2.60 GHz limits
  swing_per_tail.png  differential peak swing against tail code, every corner, with the 0.8 / 1.4 V
                      limits and the detector's 1.10 V threshold
  startup.png         swing envelope against time from EN, every corner, with the 150 ns limit and
                      the 90 % (and 110 %) band of each corner's final swing
  calibration.png     the whole circuit's calibration at tt: swing envelope and tail code against time

Run from the project's root, after a full sign-off run and the model's parameters:
    python3 docs/datasheet/plots.py
    python3 docs/datasheet/plots.py --signoff build/signoff/pewlc --model runs/model --out docs/datasheet

Any missing file, corner, row or record line, or a garbled one, stops the script with exit status 1
and a message naming the file, before any PNG is written: it never draws an empty or partial plot.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODES = range(16)

# The specification's bars (signoff/pewlc.limits.toml) and the detector's design threshold
# (VREFP - VREFN in benches/fixture.spice).
F_MIN_GHZ = 2.30           # band_bottom: band code 15 at or below
F_MAX_GHZ = 2.60           # band_top: band code 0 at or above
SWING_MIN_V = 0.8          # main_tt, cal_swing, edge_swing_*
SWING_MAX_V = 1.4
THRESHOLD_V = 1.10
STARTUP_MAX_NS = 150       # startup row
EN_EDGE_NS = 2.0           # benches/startup.sp: EN rises at 2 ns

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ENVELOPE = re.compile(rf"envelope: t_ns ({NUMBER}) swing_v ({NUMBER})")
TRAJ = re.compile(rf"traj: t_ns ({NUMBER}) swing_v ({NUMBER}) tail ({NUMBER})")
TRIAL = re.compile(rf"trial: k ({NUMBER}) t_ns ({NUMBER}) tail ({NUMBER}) swing_v ({NUMBER}) "
                   rf"det_rep_v ({NUMBER}) cmpq_v ({NUMBER}) cmp ({NUMBER}) tail_after ({NUMBER})")
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")  # the benches' printed figures, "name = value"

# values.csv rows that the plots use: (row, corners)
NEEDED_ROWS = {
    "band_top": CORNERS,        # band code 0, sign-off band bench: markers on freq_per_band
    "band_bottom": CORNERS,     # band code 15
    "startup": CORNERS,         # settle time: markers on startup, checked against its run.log
    "main_tt": ("tt",),         # calibrated swing at tt: checked against the whole run's log
    "main_freq_tt": ("tt",),
}


class DataError(Exception):
    """An input that the plots can't rest on."""


SIGNOFF_LABEL = []   # (the --signoff folder, its --label): how captions name a run made elsewhere


def show(path):
    """A path as the captions print it: under the --signoff folder, its --label and the rest;
    else relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    for folder, label in SIGNOFF_LABEL:
        try:
            return f"{label}: {path.relative_to(folder)}"
        except ValueError:
            pass
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    if not path.is_file():
        raise DataError(f"missing file {show(path)}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{what}: {text} is not finite")
    return value


def whole_number(text, what, low, high):
    value = number(text, what)
    if value != int(value) or not low <= value <= high:
        raise DataError(f"{what}: {text} is not an integer from {low} to {high}")
    return int(value)


# --- the model's parameters ----------------------------------------------------------------------
def read_parameters(path):
    """{corner: {code: (f_hz, a_v, r)}} from parameters.csv; every corner, every code, once."""
    table = {}
    header_seen = False
    for n, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{show(path)} line {n}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if not header_seen:
            if fields != ["corner", "code", "f_hz", "a_v", "r"]:
                raise DataError(f"{where}: expected the header 'corner,code,f_hz,a_v,r', found '{line}'")
            header_seen = True
            continue
        if len(fields) != 5:
            raise DataError(f"{where}: garbled row '{line}' (expected 5 fields)")
        corner = fields[0]
        if corner not in CORNERS:
            raise DataError(f"{where}: unknown corner '{corner}' (expected {', '.join(CORNERS)})")
        code = whole_number(fields[1], f"{where}, code", 0, 15)
        f_hz, a_v, r = (number(field, f"{where}, {name}") for field, name in zip(fields[2:], ("f_hz", "a_v", "r")))
        if not 1e8 < f_hz < 1e11:
            raise DataError(f"{where}: f_hz {fields[2]} is not a frequency in Hz")
        if not 0 <= a_v < 5:
            raise DataError(f"{where}: a_v {fields[3]} is not a peak swing in V")
        if not 0 < r < 10:
            raise DataError(f"{where}: r {fields[4]} is not a positive ratio")
        if code in table.setdefault(corner, {}):
            raise DataError(f"{where}: corner {corner} code {code} given twice")
        table[corner][code] = (f_hz, a_v, r)
    if not header_seen:
        raise DataError(f"{show(path)}: no header and no rows")
    for corner in CORNERS:
        if corner not in table:
            raise DataError(f"{show(path)}: missing corner {corner} (no rows)")
        missing = [code for code in CODES if code not in table[corner]]
        if missing:
            raise DataError(f"{show(path)}: corner {corner} lacks code(s) {', '.join(map(str, missing))}")
    return table


# --- the sign-off folder -------------------------------------------------------------------------
def read_values(path):
    """{(row, where): value} of the rows that the plots use, from spec/values.csv."""
    with open_checked(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{show(path)}: expected the header 'row,where,value,unit,netlist', found {header}")
        found = {}
        for n, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DataError(f"{show(path)} line {n}: garbled row {fields}")
            if fields[0] in NEEDED_ROWS:
                found[fields[0], fields[1]] = number(fields[2], f"{show(path)} line {n}, {fields[0]} {fields[1]}")
    for row, corners in NEEDED_ROWS.items():
        for corner in corners:
            if (row, corner) not in found:
                raise DataError(f"{show(path)}: missing row {row} at {corner}")
    return found


def open_checked(path):
    if not path.is_file():
        raise DataError(f"missing file {show(path)}")
    return open(path, newline="")


def figures(text):
    """{name: value} of the lines 'name = number' that the benches print (the last of each)."""
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def records(text, prefix, pattern, path):
    """The groups of every line that starts with the prefix; a line with the prefix that does not
    match the pattern in full is garbled."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith(prefix):
            match = pattern.fullmatch(line.strip())
            if not match:
                raise DataError(f"{show(path)} line {n}: garbled record '{line.strip()}'")
            rows.append((n, match.groups()))
    return rows


def netlists(folder):
    """'extracted: A, B; schematic: C' from a run folder's cells.spice (signoff writes a line
    '* CELL, extracted by the project' above each extracted cell)."""
    text = read_text(folder / "cells.spice")
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = re.findall(r"(?m)^\* (\S+), extracted by the project", text)
    if not cells:
        raise DataError(f"{show(folder / 'cells.spice')}: no cells")
    schematic = [cell for cell in cells if cell not in extracted]
    parts = [f"extracted {', '.join(extracted)}" if extracted else "", f"schematic {', '.join(schematic)}" if schematic else ""]
    return "; ".join(part for part in parts if part)


def read_startup(spec, values):
    """{corner: {'t': [...], 'swing': [...], 'final': V, 'settle': ns, 'cells': text}}."""
    runs = {}
    for corner in CORNERS:
        folder = spec / "startup" / corner
        if not folder.is_dir():
            raise DataError(f"missing corner {corner}: no folder {show(folder)}")
        log = folder / "run.log"
        text = read_text(log)
        rows = records(text, "envelope:", ENVELOPE, log)
        if not rows:
            raise DataError(f"{show(log)}: no 'envelope:' lines (a run of benches/startup.sp without its records?)")
        t = [number(g[0], f"{show(log)} line {n}") for n, g in rows]
        swing = [number(g[1], f"{show(log)} line {n}") for n, g in rows]
        if any(b <= a for a, b in zip(t, t[1:])):
            raise DataError(f"{show(log)}: envelope times do not rise strictly")
        if t[0] > EN_EDGE_NS + 4 or t[-1] < STARTUP_MAX_NS:
            raise DataError(f"{show(log)}: envelope covers {t[0]:g} to {t[-1]:g} ns, not the EN edge to {STARTUP_MAX_NS} ns")
        printed = figures(text)
        for name in ("final_v", "settle_ns"):
            if name not in printed:
                raise DataError(f"{show(log)}: no line '{name} = number'")
        settle = values["startup", corner]
        if abs(printed["settle_ns"] - settle) > 1e-3 * max(1.0, abs(settle)):
            raise DataError(f"{show(log)}: settle_ns {printed['settle_ns']:g} differs from values.csv's startup at {corner} "
                            f"({settle:g}): the log and the table are from different runs")
        runs[corner] = {"t": t, "swing": swing, "final": printed["final_v"], "settle": settle, "cells": netlists(folder)}
    return runs


def read_whole(spec, values):
    """The whole bench at tt: trials, envelope and tail code against time, and its figures."""
    folder = spec / "whole" / "tt"
    if not folder.is_dir():
        raise DataError(f"missing corner tt of the whole bench: no folder {show(folder)}")
    log = folder / "run.log"
    text = read_text(log)
    traj = records(text, "traj:", TRAJ, log)
    trials = records(text, "trial:", TRIAL, log)
    if not traj:
        raise DataError(f"{show(log)}: no 'traj:' lines (a run of benches/whole.sp without its records?)")
    t = [number(g[0], f"{show(log)} line {n}") for n, g in traj]
    swing = [number(g[1], f"{show(log)} line {n}") for n, g in traj]
    tail = [whole_number(g[2], f"{show(log)} line {n}, tail", 0, 15) for n, g in traj]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise DataError(f"{show(log)}: traj times do not rise strictly")
    if len(trials) != 4:
        raise DataError(f"{show(log)}: {len(trials)} 'trial:' lines, expected 4 (one per strobe)")
    trial = []
    for k, (n, g) in enumerate(trials, 1):
        where = f"{show(log)} line {n}"
        if whole_number(g[0], f"{where}, k", 1, 4) != k:
            raise DataError(f"{where}: trial {g[0]} where trial {k} was expected")
        trial.append({"t": number(g[1], where), "tail": whole_number(g[2], f"{where}, tail", 0, 15),
                      "swing": number(g[3], where), "det_rep": number(g[4], where),
                      "cmp": whole_number(g[6], f"{where}, cmp", 0, 1), "after": whole_number(g[7], f"{where}, tail_after", 0, 15)})
    if any(b["t"] <= a["t"] for a, b in zip(trial, trial[1:])):
        raise DataError(f"{show(log)}: trial times do not rise strictly")
    printed = figures(text)
    for name in ("code", "done_ns", "swing_v", "freq_ghz"):
        if name not in printed:
            raise DataError(f"{show(log)}: no line '{name} = number'")
    if t[-1] <= printed["done_ns"]:
        raise DataError(f"{show(log)}: the traj lines end at {t[-1]:g} ns, before DONE ({printed['done_ns']:g} ns)")
    if abs(printed["swing_v"] - values["main_tt", "tt"]) > 1e-4:
        raise DataError(f"{show(log)}: swing_v {printed['swing_v']:g} differs from values.csv's main_tt "
                        f"({values['main_tt', 'tt']:g}): the log and the table are from different runs")
    if trial[-1]["after"] != int(printed["code"]) or tail[-1] != int(printed["code"]):
        raise DataError(f"{show(log)}: the records end at code {tail[-1]} (last trial: {trial[-1]['after']}), "
                        f"the bench printed code = {printed['code']:g}")
    return {"t": t, "swing": swing, "tail": tail, "trials": trial, "code": int(printed["code"]),
            "done_ns": printed["done_ns"], "swing_v": printed["swing_v"], "freq_ghz": printed["freq_ghz"],
            "cells": netlists(folder), "log": log}


# --- the plots -----------------------------------------------------------------------------------
def new_figure(plt, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)


def save(fig, path):
    fig.savefig(path, dpi=100)
    size = path.stat().st_size
    print(f"wrote {show(path)} ({size // 1024} kB)")
    if size > 150_000:
        raise DataError(f"{show(path)} is {size // 1024} kB, over the datasheet's budget of about 100 kB")


def plot_freq(plt, table, values, model_path, values_path, out):
    fig, (ax,) = new_figure(plt)
    for corner in CORNERS:
        ax.plot(list(CODES), [table[corner][c][0] / 1e9 for c in CODES], "o-", ms=4, color=COLOURS[corner], label=f"{corner} (model)")
        ax.plot([0, 15], [values["band_top", corner], values["band_bottom", corner]], "s", ms=8, mfc="none",
                color=COLOURS[corner], label=f"{corner} sign-off band bench, codes 0 and 15")
    ax.axhline(F_MAX_GHZ, color="k", ls="--", lw=1)
    ax.axhline(F_MIN_GHZ, color="k", ls="--", lw=1)
    ax.text(15.3, F_MAX_GHZ, f"{F_MAX_GHZ:.2f} GHz: code 0 at or above", va="bottom", ha="right", fontsize=8)
    ax.text(-0.3, F_MIN_GHZ, f"{F_MIN_GHZ:.2f} GHz: code 15 at or below", va="top", ha="left", fontsize=8)
    ax.set_xlabel("band code B3..B0")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xticks(list(CODES))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left", bbox_to_anchor=(0.0, 0.08))
    ax.set_title("Frequency per band code, tail code 8 (model parameters: the extracted core's band sweep)", fontsize=10)
    caption(fig, f"Lines: {show(model_path)} (f_hz). Squares: rows band_top and band_bottom of {show(values_path)}.")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "freq_per_band.png")
    plt.close(fig)


def plot_swing(plt, table, model_path, out):
    fig, (ax,) = new_figure(plt)
    for corner in CORNERS:
        swing = [table[corner][c][1] for c in CODES]
        ax.plot(list(CODES), swing, "o-", ms=4, color=COLOURS[corner], label=corner)
        below = [c for c in CODES if swing[c] <= THRESHOLD_V]
        if below:
            pick = max(below)
            ax.plot(pick, swing[pick], "*", ms=13, color=COLOURS[corner], mec="k", mew=0.5)
    ax.plot([], [], "*", ms=11, color="0.6", mec="k", mew=0.5, label=f"largest code at or below {THRESHOLD_V:.2f} V")
    ax.axhspan(SWING_MIN_V, SWING_MAX_V, color="tab:green", alpha=0.07)
    for level in (SWING_MIN_V, SWING_MAX_V):
        ax.axhline(level, color="k", ls="--", lw=1)
    ax.axhline(THRESHOLD_V, color="tab:purple", ls=":", lw=1.5)
    ax.text(0.2, SWING_MAX_V, f"{SWING_MAX_V} V limit", va="bottom", fontsize=8)
    ax.text(0.2, SWING_MIN_V, f"{SWING_MIN_V} V limit", va="top", fontsize=8)
    ax.text(0.2, THRESHOLD_V, f"{THRESHOLD_V:.2f} V detector threshold", va="bottom", fontsize=8, color="tab:purple")
    ax.set_xlabel("tail code T3..T0")
    ax.set_ylabel("differential peak swing (V)")
    ax.set_xticks(list(CODES))
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title("Swing per tail code, band code 8 (model parameters: the extracted core's tail sweep)", fontsize=10)
    caption(fig, f"Source: {show(model_path)} (a_v).")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "swing_per_tail.png")
    plt.close(fig)


def plot_startup(plt, runs, spec, out):
    fig, (ax,) = new_figure(plt)
    for corner in CORNERS:
        run, colour = runs[corner], COLOURS[corner]
        t_en = [t - EN_EDGE_NS for t in run["t"]]
        ax.plot(t_en, run["swing"], "-", lw=1.3, color=colour, label=f"{corner}: settles in {run['settle']:.1f} ns")
        ax.axhline(0.9 * run["final"], color=colour, ls="--", lw=0.8)
        ax.axhline(1.1 * run["final"], color=colour, ls=":", lw=0.8)
        ax.axvline(run["settle"], color=colour, ls="-.", lw=0.8)
    ax.axvline(STARTUP_MAX_NS, color="k", ls="--", lw=1.2)
    ax.text(STARTUP_MAX_NS + 2, 0.05, f"{STARTUP_MAX_NS} ns limit", fontsize=8)
    ax.plot([], [], "k--", lw=0.8, label="90 % of each corner's final swing")
    ax.plot([], [], "k:", lw=0.8, label="110 %")
    ax.plot([], [], "k-.", lw=0.8, label="settle time (row startup)")
    ax.set_xlabel("time from EN (ns)")
    ax.set_ylabel("differential peak swing (V), 2 ns windows")
    ax.set_xlim(0, max(run["t"][-1] for run in runs.values()) - EN_EDGE_NS)
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("Start-up from EN, tail code 15, band code 15 (benches/startup.sp)", fontsize=10)
    kinds = {run["cells"] for run in runs.values()}
    cells = kinds.pop() if len(kinds) == 1 else "; ".join(f"{corner}: {runs[corner]['cells']}" for corner in CORNERS)
    caption(fig, f"ngspice, {cells}. Read: {show(spec / 'startup')}/<corner>/run.log (envelope lines), "
                 f"settle times from {show(spec / 'values.csv')}.")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "startup.png")
    plt.close(fig)


def plot_calibration(plt, whole, out):
    fig, (top, bottom) = new_figure(plt, rows=2)
    fig.set_size_inches(8, 5)
    t_tail = whole["t"]
    top.plot(whole["t"], whole["swing"], "-", color="tab:blue", lw=1.3, label="swing envelope (10 ns windows)")
    top.axhline(THRESHOLD_V, color="tab:purple", ls=":", lw=1.5, label=f"{THRESHOLD_V:.2f} V detector threshold")
    top.axhspan(SWING_MIN_V, SWING_MAX_V, color="tab:green", alpha=0.07)
    for trial in whole["trials"]:
        colour = "tab:red" if trial["cmp"] else "tab:green"
        top.plot(trial["t"], trial["swing"], "o", color=colour, ms=6, mec="k", mew=0.5)
        verdict = "over: drop" if trial["cmp"] else "under: keep"
        top.annotate(f"{verdict}\nDET-REP {trial['det_rep'] * 1e3:+.0f} mV", (trial["t"], trial["swing"]),
                     xytext=(-4, -24 if trial["cmp"] else 8), textcoords="offset points", fontsize=7, ha="right")
    top.set_ylabel("diff. peak swing (V)")
    top.set_ylim(0, 1.5)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    bottom.step(t_tail, whole["tail"], where="post", color="tab:orange", lw=1.5)
    for trial in whole["trials"]:
        bottom.axvline(trial["t"], color="0.5", ls=":", lw=0.8)
        bottom.annotate(f"{trial['tail']:04b}", (trial["t"], trial["tail"]), xytext=(-3, 3), textcoords="offset points",
                        fontsize=7, ha="right")
    bottom.axvline(whole["done_ns"], color="k", ls="--", lw=1)
    bottom.text(whole["done_ns"] + 5, 1, f"DONE {whole['done_ns']:.0f} ns\ncode {whole['code']}", fontsize=7)
    bottom.set_ylabel("tail code")
    bottom.set_ylim(-0.5, 15.5)
    bottom.set_yticks([0, 4, 8, 12, 15])
    bottom.set_xlabel("time (ns); EN at 10 ns, RST_N at 30 ns; dotted: strobes")
    bottom.set_xlim(0, whole["t"][-1])
    bottom.grid(alpha=0.3)
    top.set_title(f"Calibration at tt, band code 8: code {whole['code']}, {whole['swing_v']:.3f} V, "
                  f"{whole['freq_ghz']:.4f} GHz (benches/whole.sp)", fontsize=10)
    caption(fig, f"ngspice with the FSM in Icarus (d_cosim), {whole['cells']}. Read: {show(whole['log'])} (traj and trial lines).")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "calibration.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's PNGs from a sign-off folder and the model's parameters.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/pewlc", help="sign-off folder (default build/signoff/pewlc)")
    parser.add_argument("--model", type=Path, default=ROOT / "runs/model", help="folder of parameters.csv (default runs/model)")
    parser.add_argument("--out", type=Path, default=ROOT / "docs/datasheet", help="where the PNGs go (default docs/datasheet)")
    parser.add_argument("--label", help="how the captions name the sign-off run (default: its folder)")
    args = parser.parse_args(argv)
    if args.label:
        SIGNOFF_LABEL.append((args.signoff.resolve(), args.label))
    try:
        # Read and check everything first, so that a bad input leaves no plot half made.
        spec = args.signoff / "spec"
        model_path, values_path = args.model / "parameters.csv", spec / "values.csv"
        table = read_parameters(model_path)
        values = read_values(values_path)
        startup = read_startup(spec, values)
        whole = read_whole(spec, values)
        if not args.out.is_dir():
            raise DataError(f"no output folder {show(args.out)}")
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        plot_freq(plt, table, values, model_path, values_path, args.out)
        plot_swing(plt, table, model_path, args.out)
        plot_startup(plt, startup, spec, args.out)
        plot_calibration(plt, whole, args.out)
    except DataError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
