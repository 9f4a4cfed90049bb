#!/usr/bin/env python3
"""The model bench: the Verilog-A model's parameters from block sweeps at one corner, the model
against a separate run of the core, and the calibration logic on the model's tables.

signoff runs it once a corner (command bench `model`, signoff/pewlc.toml) with SIGNOFF_HEADER
(the corner's models, temperature and vdd), SIGNOFF_NETLIST (the cells: pewlc_xcp, pewlc_dac and
pewlc_bank extracted, pewlc_det and pewlc_cmp schematic) and SIGNOFF_DIR (this run's folder, where
every deck, log and table goes). Nothing is read from another bench or an earlier run.

1. Sweeps, on transistors (two ngspice runs side by side, one thread each):
   benches/band.sp       band codes 0..15 at tail code 8: f(b) and swing_band(b)
   benches/tailsweep.sp  tail codes 0..15 at band code 8: swing_tail(t)
2. The model's parameters (model_params.spice, model_params.csv):
   f_b = f(b);  a_t = swing_tail(t);  r_b = x_b / 8, where a(x_b) = swing_band(b)
   a(x) being the tail table read at a continuous code (model/pewlc_vco.va): the model's swing at
   band b and tail code t is a(r_b * t), the reference band's swing at r_b times the current.
   The tank's parallel resistance (wL)^2 / Rs falls with the band's frequency, so a band swings
   as the reference band would at a scaled current; the table carries the compression at large
   swing. (The first form, the tail table times swing_band(b) / swing_band(8), put band 15's
   calibrated swing 6 % under the core's at tt, and one code off: docs/design-notes.md.)
3. The model (benches/model_va.sp): every band code and tail code, one slot each; its measured
   frequency and swing make the model's tables.
4. The calibration logic on the model (tb/pewlc_cal_model_tb.sv, Icarus): pewlc_cal against the
   exhaustive sweep of each table, at every band code, at the design's threshold (1.10 V, set by
   VREFP - VREFN in benches/fixture.spice) and at 0.95 and 1.25 V.
5. The core at bands 0, 8 and 15 at the codes that the logic chose there at 1.10 V
   (benches/model_core.sp): a transistor run that gave the model none of its parameters.

Prints (as "name = value"; signoff names them model.NAME):
   freq_err_pct      largest |f_model - f_core| / f_core over bands 0, 8, 15, in %  (row model_freq)
   swing_err_pct     largest |swing_model - swing_core| / swing_core there, in %   (a record)
   fsm_failures      calibrations whose code differs from the sweep, or that failed (row model_fsm)
   fsm_cases         calibrations run
   f_b0_ghz, f_b15_ghz           the model's frequency at band codes 0 and 15
   code_b0, code_b8, code_b15    the code the logic calibrates the model to there, at 1.10 V
   core_f_bN_ghz, core_swing_bN_v, model_swing_bN_v   the figures compared, N = 0, 8, 15
and records lines "cal: corner C band B code N swing_v S f_ghz F" for every band code (make
model-cal collects them). Any missing, garbled or doubled line, a read-back code that differs from
the one asked for, an ngspice error or a non-zero exit stops the bench with exit status 1 and
prints no figure.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
THRESHOLD = 1.10           # V, differential peak: the detector's design threshold (fixture.spice)
THRESHOLDS = (0.95, THRESHOLD, 1.25)
REF_BAND = 8               # the tail sweep's band code
REF_TAIL = 8               # the band sweep's tail code
CHECK_BANDS = (0, 8, 15)   # where the model is compared with the core
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice log lines that void a run (a failed measure shows as a missing line, checked apart)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"singular matrix|no such vector|unable to open|undefined parameter|"
                           r"could not find|unknown (?:model|device|parameter)|unrecognized parameter|transient op", re.I | re.M)


class BenchError(Exception):
    """A run or a line that makes the bench's figures worthless."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


def with_corner(deck, header, netlist, vdd, title):
    """A bench deck made runnable in the run folder: the corner's header and cells first, its own
    includes made absolute, and the corner's vdd last (the last .param wins)."""
    lines = deck.split("\n")
    body = []
    for line in lines[1:]:
        m = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if m:
            line = f'.include "{(BENCHES / m[1].strip(chr(34))).resolve()}"'
        elif re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        body.append(line)
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    head = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(head + body[:end] + [f".param vdd={vdd}"] + body[end:]) + "\n"


def run_ngspice(deck_text, folder, name):
    """Runs one deck in batch; returns its log, or raises on any error."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=40 * 60)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {name}.sp (see {log})")
    bad = NGSPICE_ERROR.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.start())]
        raise BenchError(f"{name}.sp: {line.strip()} (see {log})")
    return text


def parse(text, prefix, fields, what):
    """Every line that starts with PREFIX: must be 'PREFIX: k1 v1 k2 v2 ...' with exactly the
    given keys in order and numbers for values; returns a list of dicts."""
    rows = []
    for line in text.split("\n"):
        if not line.startswith(prefix + ":"):
            continue
        words = line[len(prefix) + 1:].split()
        keys, values = words[0::2], words[1::2]
        if keys != list(fields) or len(values) != len(fields) or \
                not all(re.fullmatch(NUMBER, v) for v in values):
            raise BenchError(f"{what}: garbled line {line.strip()!r}")
        row = {k: float(v) for k, v in zip(keys, values)}
        if not all(math.isfinite(v) for v in row.values()):
            raise BenchError(f"{what}: a value is not finite in {line.strip()!r}")
        rows.append(row)
    return rows


def one_each(rows, key, count, what):
    """The rows indexed by rows[key], which must hold each of 0..count-1 exactly once."""
    got = sorted(int(r[key]) for r in rows)
    if got != list(range(count)) or any(r[key] != int(r[key]) for r in rows):
        raise BenchError(f"{what}: expected one line for each {key} 0..{count - 1}, got {got}")
    return {int(r[key]): r for r in rows}


def sweeps(folder, header, netlist, vdd, corner):
    decks = {
        "band": with_corner((BENCHES / "band.sp").read_text(), header, netlist, vdd,
                            f"model bench, {corner}: the band sweep (benches/band.sp)"),
        "tailsweep": with_corner((BENCHES / "tailsweep.sp").read_text(), header, netlist, vdd,
                                 f"model bench, {corner}: the tail sweep (benches/tailsweep.sp)"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda k: run_ngspice(decks[k], folder, k), decks)))
    band = one_each(parse(logs["band"], "sweep", ("band", "tail", "f_ghz", "swing_v"), "band sweep"),
                    "band", 16, "band sweep")
    tail = one_each(parse(logs["tailsweep"], "sweep", ("band", "tail", "code_read", "swing_v"),
                          "tail sweep"), "tail", 16, "tail sweep")
    for b, r in band.items():
        if r["tail"] != REF_TAIL or not 1.0 < r["f_ghz"] < 5.0:
            raise BenchError(f"band sweep: band {b} line out of place: {r}")
    for t, r in tail.items():
        if r["band"] != REF_BAND or r["code_read"] != t:
            raise BenchError(f"tail sweep: tail {t} read back code {r['code_read']:g} at band {r['band']:g}")
    if band[REF_BAND]["swing_v"] <= 0.1:
        raise BenchError(f"band sweep: band {REF_BAND} swings only {band[REF_BAND]['swing_v']} V")
    return band, tail


def swing_at(a, x):
    """The tail table A at a continuous code x: linear between codes, along the last segment
    beyond code 15 (as swing_at in model/pewlc_vco.va)."""
    i = min(max(int(math.floor(x)), 0), 14)
    return a[i] + (x - i) * (a[i + 1] - a[i])


def code_for_swing(a, s):
    """The continuous code x at which the table A reaches the swing s: the one crossing of s by
    the piecewise-linear table (extended beyond code 15 along its last segment). Raises when the
    table crosses s more than once or never."""
    hits = [i + (s - a[i]) / (a[i + 1] - a[i]) for i in range(15)
            if a[i] != a[i + 1] and min(a[i], a[i + 1]) <= s < max(a[i], a[i + 1])]
    if s >= a[15] and a[15] > a[14]:
        hits.append(14 + (s - a[14]) / (a[15] - a[14]))
    hits = sorted(set(hits))
    if len(hits) != 1:
        raise BenchError(f"the tail table reaches {s:.4f} V at {len(hits)} codes {hits}: it must rise once")
    return hits[0]


def parameters(band, tail, folder, corner):
    f = [band[b]["f_ghz"] * 1e9 for b in range(16)]
    a = [tail[t]["swing_v"] for t in range(16)]
    r = [code_for_swing(a, band[b]["swing_v"]) / REF_TAIL for b in range(16)]
    card = [f"* pewlc_vco parameters at {corner}, written by benches/model.py from the band sweep "
            f"(tail {REF_TAIL}) and the tail sweep (band {REF_BAND})", ".model pewlc_vco_m pewlc_vco"]
    card += [f"+ f{i}={f[i]:.9e} a{i}={a[i]:.6e} r{i}={r[i]:.6f}" for i in range(16)]
    (folder / "model_params.spice").write_text("\n".join(card) + "\n")
    (folder / "model_params.csv").write_text(
        f"# pewlc_vco parameters at {corner}, written by benches/model.py; code,f_hz,a_v,r\n" +
        "".join(f"{i},{f[i]:.9e},{a[i]:.6e},{r[i]:.6f}\n" for i in range(16)))
    return f, a, r


def model_tables(folder):
    deck = (BENCHES / "model_va.sp").read_text()
    text = run_ngspice(deck, folder, "model_va")
    rows = parse(text, "model", ("band", "tail", "f_ghz", "swing_v"), "model run")
    table = {}
    for r in rows:
        key = (int(r["band"]), int(r["tail"]))
        if key in table or not (0 <= key[0] < 16 and 0 <= key[1] < 16):
            raise BenchError(f"model run: line out of place or doubled: {r}")
        table[key] = r
    if len(table) != 256:
        raise BenchError(f"model run: {len(table)} of 256 (band, tail) lines")
    return table


def fsm_on_model(table, folder):
    """pewlc_cal in Icarus against the model's tables; returns {(band, thr): code}, failures, cases."""
    lines = [f"{b} {thr:.4f} " + " ".join(f"{table[b, t]['swing_v']:.6f}" for t in range(16))
             for b in range(16) for thr in THRESHOLDS]
    (folder / "fsm_tables.txt").write_text("\n".join(lines) + "\n")
    vvp = folder / "fsm_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(vvp), str(ROOT / "tb/pewlc_cal_model_tb.sv"),
                            str(ROOT / "rtl/pewlc_cal.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(vvp), "+tables=fsm_tables.txt"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "fsm_model.log").write_text(done.stdout + done.stderr)
    out = done.stdout
    if done.returncode != 0 or "model fsm finished" not in out.split("\n"):
        raise BenchError(f"the FSM bench did not finish (exit {done.returncode}; see {folder / 'fsm_model.log'})")
    cals = parse(out, "cal", ("band", "thr", "code", "sweep", "swing"), "FSM bench")
    failures = re.findall(r"(?m)^failures = (\d+)$", out)
    cases = re.findall(r"(?m)^cases = (\d+)$", out)
    if len(failures) != 1 or len(cases) != 1 or int(cases[0]) != len(lines) or len(cals) != len(lines):
        raise BenchError("FSM bench: its summary does not match the tables it was given")
    codes = {}
    for c in cals:
        key = (int(c["band"]), round(c["thr"], 4))
        if key in codes:
            raise BenchError(f"FSM bench: calibration doubled: {c}")
        codes[key] = int(c["code"])
    return codes, int(failures[0]), int(cases[0])


def core_check(codes, folder, header, netlist, vdd, corner):
    deck = with_corner((BENCHES / "model_core.sp").read_text(), header, netlist, vdd,
                       f"model bench, {corner}: the core at bands 0, 8, 15 (benches/model_core.sp)")
    asked = {b: codes[b, THRESHOLD] for b in CHECK_BANDS}
    deck = deck.replace(f".param vdd={vdd}", f".param vdd={vdd}\n.param c0={asked[0]} c8={asked[8]} c15={asked[15]}")
    text = run_ngspice(deck, folder, "model_core")
    rows = parse(text, "check", ("band", "tail", "f_ghz", "swing_v", "drift_mv"), "core run")
    if [(int(r["band"]), int(r["tail"])) for r in rows] != [(b, asked[b]) for b in CHECK_BANDS]:
        got = [(r["band"], r["tail"]) for r in rows]
        raise BenchError(f"core run: read back (band, tail) {got}, asked {[(b, asked[b]) for b in CHECK_BANDS]}")
    return {int(r["band"]): r for r in rows}


def main():
    folder = Path(env("SIGNOFF_DIR")).resolve()
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd, corner = env("SIGNOFF_VDD"), env("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)

    band, tail = sweeps(folder, header, netlist, vdd, corner)
    parameters(band, tail, folder, corner)
    table = model_tables(folder)
    codes, failures, cases = fsm_on_model(table, folder)
    core = core_check(codes, folder, header, netlist, vdd, corner)

    ferr, serr, figures = [], [], {}
    for b in CHECK_BANDS:
        m = table[b, codes[b, THRESHOLD]]
        c = core[b]
        ferr.append(abs(m["f_ghz"] - c["f_ghz"]) / c["f_ghz"] * 100)
        serr.append(abs(m["swing_v"] - c["swing_v"]) / c["swing_v"] * 100)
        figures |= {f"core_f_b{b}_ghz": c["f_ghz"], f"core_swing_b{b}_v": c["swing_v"],
                    f"core_drift_b{b}_mv": c["drift_mv"], f"model_swing_b{b}_v": m["swing_v"]}
    for b in range(16):
        code = codes[b, THRESHOLD]
        m = table[b, code]
        print(f"cal: corner {corner} band {b} code {code} swing_v {m['swing_v']:.5f} f_ghz {m['f_ghz']:.5f}")
    print(f"freq_err_pct = {max(ferr):.5f}")
    print(f"swing_err_pct = {max(serr):.4f}")
    print(f"fsm_failures = {failures}")
    print(f"fsm_cases = {cases}")
    print(f"f_b0_ghz = {table[0, codes[0, THRESHOLD]]['f_ghz']:.6f}")
    print(f"f_b15_ghz = {table[15, codes[15, THRESHOLD]]['f_ghz']:.6f}")
    for b in CHECK_BANDS:
        print(f"code_b{b} = {codes[b, THRESHOLD]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
