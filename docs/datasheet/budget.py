#!/usr/bin/env python3
"""The generator of docs/datasheet/budget.md, the datasheet's error budgets. Nothing else writes it.

    python3 docs/datasheet/budget.py --signoff build/signoff/pewlc [--runs runs] [--out FILE] [--label TEXT]

Reads runs/budget/band.csv and trip.csv (make budget), runs/model/parameters.csv and
calibration.csv (runs/model/record.py), and the sign-off run's spec/values.csv
(trip_3sigma_corners, model_freq, cal_swing, edge_swing_b0, edge_swing_b15). Any missing file, row, corner or band, or a
"failed" record, stops it with exit status 1 before it writes anything.

Coverage: band codes 0 and 15 at tail code 8, each cause moved alone from tt, in MHz; the sum of
the adverse shifts against the margin at tt, and the worst measured combination beside it.
Swing: the calibrated swing lies between the trip point less one code step and the trip point;
the trip point is the design's 1.10 V moved by each corner's mean and 3 sigma of mismatch on the
tank's own swing (trip_3sigma_corners; runs/budget/trip.csv gives the corners' trip points without
mismatch, which that row already holds), and the step is the model's swing step at the calibrated
code.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
F_TOP, F_BOTTOM = 2.60, 2.30           # GHz: band_top, band_bottom (signoff/pewlc.limits.toml)
SWING_MIN, SWING_MAX = 0.8, 1.4        # V: cal_swing
THRESHOLD = 1.10                       # V: the detector's design threshold (benches/fixture.spice)
CORNERS = ("tt", "ss_cold", "ff_hot")


class DataError(Exception):
    pass


def rows(path):
    """The rows of a CSV whose comment lines start with '#'; refuses a failed record."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise DataError(f"{path} holds no row")
    for row in table:
        if "status" in row and row["status"] not in ("ok", None):
            raise DataError(f"{path}: a failed record: {row}")
    return table


def band_freqs(runs):
    """{(case, where): {band: f_ghz}} from runs/budget/band.csv, every band 0..15."""
    out = {}
    for row in rows(runs / "budget" / "band.csv"):
        out.setdefault((row["case"], row["where"]), {})[int(row["band"])] = float(row["f_ghz"])
    for key, bands in out.items():
        if sorted(bands) != list(range(16)):
            raise DataError(f"band.csv: {key} has bands {sorted(bands)}")
    return out


def get(freqs, case, where):
    if (case, where) not in freqs:
        raise DataError(f"band.csv holds no run {case} at {where}")
    return freqs[case, where]


def values(signoff):
    table = rows(signoff / "spec" / "values.csv")
    out = {}
    for row in table:
        out.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return out


def swing_at(a, x):
    i = min(max(int(math.floor(x)), 0), 14)
    return a[i] + (x - i) * (a[i + 1] - a[i])


def coverage(freqs):
    tt = get(freqs, "corners", "tt")
    causes = [
        ("process: the transistors at ss and ff (passives nominal, 1.8 V, 27 C)",
         [get(freqs, "process", w) for w in ("ss_only", "ff_only")]),
        ("passives: MIM, junction and gate-oxide capacitance high and low (tt transistors)",
         [get(freqs, "passives", w) for w in ("tt_caphigh", "tt_caplow")]),
        ("supply: 1.62 and 1.98 V (tt)", [get(freqs, "vdd", w) for w in ("tt_vdd_1.62", "tt_vdd_1.98")]),
        ("temperature: -40 and 85 C (tt)", [get(freqs, "temp", w) for w in ("tt_temp_-40.0", "tt_temp_85.0")]),
    ]
    lines = []
    adverse = {0: 0.0, 15: 0.0}
    for label, runs in causes:
        d0 = [1e3 * (r[0] - tt[0]) for r in runs]
        d15 = [1e3 * (r[15] - tt[15]) for r in runs]
        lines.append((label, d0, d15))
        adverse[0] += min(0.0, min(d0))
        adverse[15] += max(0.0, max(d15))
    pairs = [("ss_caplow", "ss_cold"), ("ff_caphigh", "ff_hot")]
    sch = get(freqs, "schematic", "tt")
    extraction = (1e3 * (tt[0] - sch[0]), 1e3 * (tt[15] - sch[15]))
    combos = [get(freqs, "corners", c) for c in CORNERS] + [get(freqs, "crossings", x) for x, _ in pairs]
    worst0, worst15 = min(r[0] for r in combos), max(r[15] for r in combos)
    return tt, lines, adverse, extraction, worst0, worst15


def fmt(ds):
    return " / ".join(f"{d:+.1f}" for d in ds)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--signoff", required=True, type=Path)
    ap.add_argument("--runs", type=Path, default=ROOT / "runs")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "datasheet" / "budget.md")
    ap.add_argument("--label", help="how the file names the sign-off run (default: its folder)")
    args = ap.parse_args()

    freqs = band_freqs(args.runs)
    tt, causes, adverse, extraction, worst0, worst15 = coverage(freqs)
    v = values(args.signoff)
    for name in ("model_freq", "trip_3sigma_corners", "cal_swing", "edge_swing_b0", "edge_swing_b15"):
        if name not in v:
            raise DataError(f"values.csv has no row {name}")
    model_err = max(x for _, x in v["model_freq"])
    if len(v["model_freq"]) != 3:
        raise DataError("values.csv: model_freq not at three corners")
    trip_rand = [x for _, x in v["trip_3sigma_corners"]]
    if len(trip_rand) != 6:
        raise DataError("values.csv: trip_3sigma_corners not mean -/+ 3 sigma at three corners")
    trip = {r["where"]: float(r["trip_mv"]) for r in rows(args.runs / "budget" / "trip.csv")}
    if sorted(trip) != sorted(CORNERS):
        raise DataError(f"trip.csv: corners {sorted(trip)}")
    params = {}
    for r in rows(args.runs / "model" / "parameters.csv"):
        params.setdefault(r["corner"], {})[int(r["code"])] = (float(r["a_v"]), float(r["r"]))
    cal = rows(args.runs / "model" / "calibration.csv")
    steps, model_swings = [], []
    for r in cal:
        corner, band, code = r["corner"], int(r["band"]), int(r["model_code"])
        if corner not in params or sorted(params[corner]) != list(range(16)):
            raise DataError(f"parameters.csv: corner {corner} incomplete")
        a = [params[corner][t][0] for t in range(16)]
        rb = params[corner][band][1]
        model_swings.append((float(r["model_swing_v"]), corner, band))
        if code < 15:
            steps.append((swing_at(a, rb * (code + 1)) - swing_at(a, rb * code), corner, band, code))
    if len(model_swings) != 48:
        raise DataError(f"calibration.csv: {len(model_swings)} calibrations, not 48")
    step_max = max(steps)
    transistor = [x for n in ("cal_swing", "edge_swing_b0", "edge_swing_b15") for _, x in v[n]]

    margin0, margin15 = 1e3 * (tt[0] - F_TOP), 1e3 * (F_BOTTOM - tt[15])
    low = THRESHOLD + min(trip_rand) / 1e3 - step_max[0]
    high = THRESHOLD + max(trip_rand) / 1e3
    out = [
        "<!-- generated by docs/datasheet/budget.py from runs/budget/band.csv, runs/budget/trip.csv,",
        f"     runs/model/*.csv and the values of {args.label or args.signoff}; do not edit by hand -->",
        "# pewlc error budgets",
        "",
        "## Coverage (band codes 0 and 15, tail code 8)",
        "",
        "Each cause moved alone from tt (make budget: the band bench; pewlc_xcp, pewlc_dac and pewlc_bank",
        "extracted, pewlc_det and pewlc_cmp schematic). Shifts in MHz, one per end of each cause.",
        "",
        "| cause | band 0 shift, MHz | band 15 shift, MHz |",
        "|---|---|---|",
    ]
    out += [f"| {label} | {fmt(d0)} | {fmt(d15)} |" for label, d0, d15 in causes]
    out += [
        f"| extraction (the layout's own shift at tt, extracted minus schematic: already in the nominal, the band was re-centred for it) | {extraction[0]:+.1f} | {extraction[1]:+.1f} |",
        f"| model (model_freq, largest over bands 0, 8, 15 and the corners: for a user of the model, not the circuit) | {-model_err / 100 * tt[0] * 1e3:+.1f} | {model_err / 100 * tt[15] * 1e3:+.1f} |",
        "",
        f"- Band 0 at tt: {tt[0]:.4f} GHz, margin {margin0:.1f} MHz to {F_TOP:.2f} GHz. Sum of the adverse shifts of",
        f"  process, passives, supply and temperature: {adverse[0]:.1f} MHz, "
        + ("inside the margin." if -adverse[0] <= margin0 else "more than the margin: the causes do not all push the same way at one corner."),
        f"  The worst measured combination (the three corners and the crossings): {worst0:.4f} GHz, "
        f"{1e3 * (worst0 - F_TOP):.1f} MHz above the limit.",
        f"- Band 15 at tt: {tt[15]:.4f} GHz, margin {margin15:.1f} MHz to {F_BOTTOM:.2f} GHz. Sum of the adverse shifts: "
        f"{adverse[15]:+.1f} MHz, " + ("inside the margin." if adverse[15] <= margin15 else "more than the margin: the causes do not all push the same way at one corner."),
        f"  The worst measured combination: {worst15:.4f} GHz, {1e3 * (F_BOTTOM - worst15):.1f} MHz below the limit.",
        "",
        "## Calibrated swing (differential peak)",
        "",
        "Calibration keeps the largest tail code whose swing is at or below the detector's trip point, so the",
        "swing lies between the trip point less one code step and the trip point.",
        "",
        "| term | low side | high side | source |",
        "|---|---|---|---|",
        f"| design threshold, 2 (VREFP - VREFN + dc) / a | {THRESHOLD:.3f} V | {THRESHOLD:.3f} V | benches/fixture.spice, doc/design_review.rst R2 |",
        f"| trip point on the tank's own swing, each corner's mean less and plus 3 sigma of mismatch (30 samples a corner) | {min(trip_rand):+.1f} mV | {max(trip_rand):+.1f} mV | trip_3sigma_corners (schematic) |",
        f"| one tail-code step below the trip point, largest over every band code and corner | {-1e3 * step_max[0]:+.1f} mV | 0 | the model at {step_max[1]}, band {step_max[2]}, code {step_max[3]} to {step_max[3] + 1} |",
        f"| sum | {low:.3f} V | {high:.3f} V | against {SWING_MIN} to {SWING_MAX} V |",
        "",
        f"- Margin: {1e3 * (low - SWING_MIN):.0f} mV above {SWING_MIN} V and {1e3 * (SWING_MAX - high):.0f} mV below {SWING_MAX} V.",
        f"- Of the trip term, the corners' trip points without mismatch: {min(trip.values()):+.1f} to {max(trip.values()):+.1f} mV "
        "(runs/budget/trip.csv, schematic); the row holds them already, so they are not added again.",
        f"- Measured, the whole circuit on transistors at bands 0, 8 and 15 and the three corners: "
        f"{min(transistor):.3f} to {max(transistor):.3f} V (cal_swing, edge_swing_b0, edge_swing_b15).",
        f"- The model calibrated at every band code and corner (threshold {THRESHOLD:.2f} V, no trip error): "
        f"{min(model_swings)[0]:.3f} V ({min(model_swings)[1]}, band {min(model_swings)[2]}) to "
        f"{max(model_swings)[0]:.3f} V ({max(model_swings)[1]}, band {max(model_swings)[2]}).",
        "",
    ]
    args.out.write_text("\n".join(out))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"budget.py: {error}")
