#!/usr/bin/env python3
"""The sixteen-corner record (make corners)."""
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "runs" / "corners" / "pewlc_corners.toml"
SIGNOFF = ROOT / "signoff" / "pewlc.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONDITIONS = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C, res (\w+), cap (\w+)\s*$")

# The record's figures: (column, bench, printed name, digits, worse end, what)
FIGURES = (
    ("f_band0_ghz", "band", "f_top_ghz", 5, min, "band 0 (tail code 8), GHz"),
    ("f_band15_ghz", "band", "f_bottom_ghz", 5, max, "band 15 (tail code 8), GHz"),
    ("step_max_mhz", "band", "step_max_mhz", 3, max, "largest adjacent step, MHz"),
    ("step_min_mhz", "band", "step_min_mhz", 3, min, "smallest adjacent step, MHz"),
    ("drift_max_mhz", "band", "drift_max_mhz", 4, max, "largest drift of a band in its slot, MHz"),
    ("startup_ns", "startup", "settle_ns", 2, max, "start-up, settled within 10 % (tail code 15, band 15), ns"),
    ("fullscale_v", "startup", "final_v", 4, min, "full-scale swing (tail code 15, band 15), V"),
)
COLUMNS = ["corner", "process", "vdd", "temp", "passives"] + [f[0] for f in FIGURES] + ["status"]


def corners_of(config):
    """[(name, process, vdd, temp, passives)] of a corners configuration, in its order."""
    corners = []
    for c in tomllib.loads(config.read_text()).get("corner", []):
        if c.get("res") != c.get("cap"):
            raise ValueError(f"{config}: corner {c['name']} has res {c.get('res')} and cap {c.get('cap')}")
        corners.append((c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "nominal")))
    if not corners:
        raise ValueError(f"{config} holds no corner")
    return corners


def rows_by_figure(config):
    """{bench.figure: (row, min, max, unit)} of the rows of a sign-off configuration and its includes."""
    found, files = {}, [config]
    while files:
        data = tomllib.loads(files.pop().read_text())
        if "include" in data:
            files.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            if not spec.get("stretch"):
                found[spec["figure"]] = (spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return found


def same_cells(config, signoff):
    """The keys of [library], [[cell]] and [spice] in which a configuration differs from the sign-off's."""
    ours, theirs = (tomllib.loads(path.read_text()) for path in (config, signoff))
    return [key for key in ("library", "cell", "spice") if ours.get(key) != theirs.get(key)]


def figures(log):
    """{name: [values]} of the lines 'name = number' that a bench printed."""
    printed = {}
    for line in log.read_text().split("\n"):
        m = re.match(rf"^(\w+) = ({NUMBER})\s*$", line)
        if m:
            printed.setdefault(m[1], []).append(float(m[2]))
    return printed


def check_conditions(deck, corner):
    """Raises unless the run's deck was made at the corner's process, supply, temperature and passives."""
    first = deck.read_text().split("\n", 1)[0]
    m = CONDITIONS.match(first)
    if not m:
        raise ValueError(f"{deck}: no line '* run at ...' to show its conditions")
    name, process, vdd, temp, passives = corner
    got = (m[1], float(m[2]), float(m[3]), m[4], m[5])
    if got != (process, vdd, temp, passives, passives):
        raise ValueError(f"{deck} was run at {first[9:]}, not at {name}'s conditions")


def read_corner(spec, corner):
    """({column: value}, [failures]) of one corner, the figures that could be read and why others not."""
    values, failures = {}, []
    for bench in ("band", "startup"):
        folder = spec / bench / corner[0]
        if not (folder / "run.log").is_file():
            failures.append(f"{bench}: no run ({folder}/run.log missing)")
            continue
        try:
            check_conditions(folder / "run.sp", corner)
            printed = figures(folder / "run.log")
        except (OSError, ValueError) as error:
            failures.append(f"{bench}: {error}")
            continue
        # Fail a run that ngspice reported an error in, even one that printed its figures.
        errors = [line.strip() for line in (folder / "run.log").read_text().split("\n") if re.match(r"^\s*error\b", line, re.I)]
        if errors:
            failures.append(f"{bench}: ngspice said {errors[0]!r}")
        for column, of, name, digits, _, _ in FIGURES:
            if of != bench:
                continue
            hits = printed.get(name, [])
            if len(hits) == 1:
                values[column] = hits[0]
            else:
                failures.append(f"{bench}: {name} printed {len(hits)} times")
    return values, failures


def netlists(spec, corners):
    """How the runs held the cells and the level above them, from the first run folder found."""
    for corner in corners:
        folder = spec / "band" / corner[0]
        if (folder / "cells.spice").is_file() and (folder / "run.sp").is_file():
            break
    else:
        return "no run folder to read", "no run folder to read"
    text = (folder / "cells.spice").read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = re.findall(r"(?m)^\* (\S+), extracted by the project", text)
    schematic = [cell for cell in cells if cell not in extracted]
    held = "; ".join(part for part in (
        f"extracted (Magic, capacitance only, parallel fingers merged): {', '.join(extracted)}" if extracted else "",
        f"schematic: {', '.join(schematic)}" if schematic else "") if part)
    deck = (folder / "run.sp").read_text()
    top = re.search(r"(?ims)^\.subckt\s+pewlc\s.*?^\.ends", deck)
    if not top:
        return held, "no subcircuit pewlc in the run's deck"
    lines = [line.split() for line in top[0].split("\n")[1:-1] if line.strip() and line[0] not in "*+"]
    leaves = [w[0] for w in lines if w[0][0] in "xX" and [t for t in w if "=" not in t][-1] in cells]
    caps = [w for w in lines if w[0][0] in "cC"]
    resistors = [w for w in lines if w[0][0] in "rR"]
    others = len(lines) - len(leaves) - len(caps) - len(resistors)
    try:
        total = f"{sum(to_farads(w[3]) for w in caps) * 1e15:.1f} fF in all"
    except (IndexError, ValueError):
        total = "their sum not read"
    includes = sorted({m for name in ("band", "startup")
                       for m in re.findall(r"(?m)^\.include\s+(\S*pewlc\S*)", (ROOT / "benches" / f"{name}.sp").read_text())})
    source = f"included by the decks from {', '.join(includes)}" if includes else "its source not named in the decks"
    return held, (f"the subcircuit pewlc ({source}): {len(leaves)} leaf instances, {len(caps)} capacitors "
                  f"({total}), {len(resistors)} resistors, {others} other elements")


def to_farads(text):
    """A SPICE capacitance such as 15f or 1.2p, in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.match(rf"^({NUMBER})([a-z]*)$", text.lower())
    if not m:
        raise ValueError(f"capacitance {text!r}")
    return float(m[1]) * scale.get(m[2][:1], 1.0)


def commit():
    """The clone's commit, with a note when its files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def describe(corner):
    name, process, vdd, temp, passives = corner
    return f"{process}, {vdd:g} V, {temp:g} C, passives {passives}"


def limit_text(row):
    name, low, high, unit = row
    if low is not None and high is not None:
        return f"{name}: {low:g} to {high:g} {unit}"
    return f"{name}: at least {low:g} {unit}" if low is not None else f"{name}: at most {high:g} {unit}"


def readme(corners, table, failed_rows, run, narrowed, total, held, top):
    """The README's text: what was run, on what, when, every corner and the worst of each figure."""
    rows = rows_by_figure(SIGNOFF)
    label, when, head = run
    out = [
        "<!-- generated by runs/corners/record.py (make corners); do not edit by hand -->",
        "# pewlc at the sixteen corners",
        "",
        "This record holds the band bench (benches/band.sp, tail code 8) and the start-up bench",
        "(benches/startup.sp, tail code 15, band code 15) on the whole macro at every combination of",
        "ss and ff transistors, 1.62 and 1.98 V, -40 and 85 C, and passives low and high (the kit's",
        "resistor and capacitor corners together). The configuration is runs/corners/pewlc_corners.toml,",
        "with the same cells as signoff/pewlc.toml and no row, so nothing here is a sign-off. You can",
        "compare each figure with the row that judges it at the specification's corners.",
        "",
        "## The run",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `make corners` (signoff sim runs/corners/pewlc_corners.toml band startup, into {label}) |",
        f"| runs ended | {when}, commit {head} |",
        f"| corners | {len(corners)} of the {total} in the configuration" + (" (narrowed by CORNERS: not the record)" if narrowed else "") + " |",
        f"| leaf cells | {held} |",
        f"| level above the leaves | {top} |",
        "",
        "corners.csv holds the same figures, a row a corner. A corner whose bench printed no figure, or",
        "reported an error, is a row with status \"failed\" and its reason, and `make corners` then fails.",
        "`make corners CORNERS=A,B` runs only the corners named, which makes a trial and not the record.",
        "",
        "| column of corners.csv | bench | figure the bench prints |",
        "|---|---|---|",
    ]
    out += [f"| {column} | {bench} | {name}: {what} |" for column, bench, name, _, _, what in FIGURES]
    out += [
        "",
        "## Every corner",
        "",
        "| corner | conditions | band 0, GHz | band 15, GHz | largest step, MHz | smallest step, MHz "
        "| largest drift, MHz | start-up, ns | full-scale swing, V | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, (values, failures) in zip(corners, table):
        cells = [f"{values[f[0]]:.{f[3]}f}" if f[0] in values else "" for f in FIGURES]
        status = "ok" if not failures else "failed: " + "; ".join(failures)
        out.append(f"| {corner[0]} | {describe(corner)} | " + " | ".join(cells) + f" | {status} |")
    out += [
        "",
        "## The worst corner of each figure",
        "",
        "The row named beside a figure judges it at the specification's corners (signoff/pewlc.toml).",
        "",
        "| figure | worst | corner | row and limit | within the limit |",
        "|---|---|---|---|---|",
    ]
    for column, bench, name, digits, worse, what in FIGURES:
        found = [(values[column], corner[0]) for corner, (values, _) in zip(corners, table) if column in values]
        row = rows.get(f"{bench}.{name}")
        limit = limit_text(row) if row else "no row on this netlist"
        if not found:
            out.append(f"| {what} | none | | {limit} | |")
            continue
        value, where = worse(found)
        within = ""
        if row:
            within = "yes" if (row[1] is None or value >= row[1]) and (row[2] is None or value <= row[2]) else "no"
        out.append(f"| {what} | {value:.{digits}f} | {where} | {limit} | {within} |")
    if failed_rows:
        out += ["", f"{failed_rows} of the {len(corners)} corners failed, so a worst figure above may lie at a corner that gave none."]
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description="Record the band and start-up benches at the corners of runs/corners/pewlc_corners.toml.")
    ap.add_argument("spec", nargs="?", type=Path)
    ap.add_argument("out", nargs="?", type=Path)
    ap.add_argument("--corners", help="the corners that were run, with commas (default: every corner)")
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--signoff", type=Path, default=SIGNOFF, help="the configuration whose cells the record must share")
    ap.add_argument("--label", help="how the record names the run (default: SPEC_DIR's parent)")
    ap.add_argument("--list", action="store_true", help="print the configuration's corners and stop")
    args = ap.parse_args()

    # Read the corners of the configuration
    every = corners_of(args.config)
    if args.list:
        print(",".join(c[0] for c in every))
        return 0
    if args.spec is None or args.out is None:
        ap.error("SPEC_DIR and OUT_DIR are needed")
    corners = every
    if args.corners:
        wanted = [name for name in args.corners.split(",") if name]
        unknown = [name for name in wanted if name not in {c[0] for c in every}]
        if unknown:
            sys.exit(f"record.py: corners not in {args.config}: {', '.join(unknown)}")
        corners = [c for c in every if c[0] in wanted]

    # Read each corner's two runs
    table, csv = [], []
    logs = [log.stat().st_mtime for c in corners for log in args.spec.glob(f"*/{c[0]}/run.log")]
    ended = datetime.datetime.fromtimestamp(max(logs), datetime.timezone.utc) if logs else datetime.datetime.now(datetime.timezone.utc)
    run = (args.label or str(args.spec.parent), ended.strftime("%Y-%m-%d %H:%M UTC"), commit())
    csv.append(f"# generated by runs/corners/record.py (make corners) from the band and startup benches at "
               f"{len(corners)} of the {len(every)} corners of {args.config.name}; run: {run[0]}, {run[1]}, commit {run[2]}")
    csv.append(",".join(COLUMNS))
    failed = 0
    for corner in corners:
        print(f"reading {corner[0]}")
        values, failures = read_corner(args.spec, corner)
        table.append((values, failures))
        failed += bool(failures)
        cells = [f"{values[f[0]]:.{f[3]}f}" if f[0] in values else "" for f in FIGURES]
        status = "ok" if not failures else "failed: " + "; ".join(failures).replace(",", ";")
        csv.append(",".join([corner[0], corner[1], f"{corner[2]:g}", f"{corner[3]:g}", corner[4]] + cells + [status]))

    # Check the cells against the sign-off's
    differ = same_cells(args.config, args.signoff)
    if differ:
        print(f"error: {args.config} differs from {args.signoff} in {', '.join(differ)}")

    # Write the CSV and the README
    held, top = netlists(args.spec, corners)
    if differ:
        held += f" (not the cells of {args.signoff.name}: {', '.join(differ)} differ)"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "corners.csv").write_text("\n".join(csv) + "\n")
    (args.out / "README.md").write_text(readme(corners, table, failed, run, corners != every, len(every), held, top))
    print(f"wrote {args.out}/corners.csv and {args.out}/README.md: {len(corners) - failed} of {len(corners)} corners ok, {failed} failed")
    return 1 if failed or differ else 0


if __name__ == "__main__":
    sys.exit(main())
