"""The VCO's Verilog-A model (model/pewlc_vco.va) in ngspice, against known answers (about 2 s).

The model is compiled by openvaf into a temporary folder, and each deck of tests/cases/model runs
there with `ngspice -b` (its `pre_osdi pewlc_vco.osdi` is found in the working folder, its
`.include card.inc` beside the deck). card.inc is the model card every answer is computed from:
distinct, unequal tables, so that a swapped bit order, a table read with the other code, a lost
factor of 2 or a sign gives another answer (each test also checks that its case tells them apart).
Missing openvaf or ngspice fails the tests: they are not skipped.
"""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "pewlc_vco.va"
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a log line that voids a run: errors and warnings of any kind, a failed measure, a singular
# matrix, gmin or source stepping, the "Transient op" fallback, an ignored model parameter
BAD_LINE = re.compile(r"error|warning|fail|singular|stepping|transient op|unrecognized|abort|"
                      r"too small|unable|could ?n[o']t|not available|invalid|no such", re.I)


class NgspiceError(AssertionError):
    """A run whose log, exit status or measures make its figures worthless."""


def card():
    """The test card's tables: f, a, r (16 each), tau and vcm_frac, read from card.inc."""
    lines = (CASES / "card.inc").read_text().split("\n")
    text = " ".join(line for line in lines if line.startswith((".model", "+")))
    values = dict(re.findall(rf"(?<=[\s+])(\w+)=({NUMBER})(?=\s|$)", text))
    f = [float(values[f"f{i}"]) for i in range(16)]
    a = [float(values[f"a{i}"]) for i in range(16)]
    r = [float(values[f"r{i}"]) for i in range(16)]
    return f, a, r, float(values["tau"]), float(values["vcm_frac"])


F, A, R, TAU, VCM_FRAC = card()


def swing(b, t, a=A, r=R):
    """The model's swing at band b, tail t: the table a read at the code r_b * t, linear between
    codes and along the last segment beyond code 15 (the model's header)."""
    x = r[b] * t
    i = min(max(int(math.floor(x)), 0), 14)
    return a[i] + (x - i) * (a[i + 1] - a[i])


def rev(code):
    """The code with its 4 bits in the other order (B3..B0 read as B0..B3)."""
    return int(f"{code:04b}"[::-1], 2)


def run(deck, folder, names):
    """Runs DECK with `ngspice -b` in FOLDER; returns {name: value} for NAMES, each printed once
    as `name = value`. Raises NgspiceError on a non-zero exit, any bad log line or a missing,
    doubled or non-finite value."""
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + "\n" + done.stderr
    (pathlib.Path(folder) / f"{deck.stem}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if BAD_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise NgspiceError(f"{deck.name}: ngspice exited {done.returncode}; " + " | ".join(bad[:4]))
    found = re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", log)
    values = {}
    for name in names:
        hits = [float(v) for n, v in found if n == name]
        if len(hits) != 1 or not math.isfinite(hits[0]):
            raise NgspiceError(f"{deck.name}: measure {name} printed {len(hits)} times: {hits}")
        values[name] = hits[0]
    return values


@pytest.fixture(scope="module")
def osdi_dir(tmp_path_factory):
    """A folder holding pewlc_vco.osdi, compiled from model/pewlc_vco.va."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model's tests need it")
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "pewlc_vco.osdi")],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (folder / "pewlc_vco.osdi").is_file():
        pytest.fail(f"openvaf failed ({done.returncode}): {done.stdout}{done.stderr}")
    return folder


def test_frequency_at_band_codes(osdi_dir):
    # band code: the tail code its instance has in freq.sp
    cases = {0: 9, 3: 6, 5: 12, 8: 2, 15: 4}
    names = [f"t{x}{b}" for b in cases for x in "ab"]
    got = run(CASES / "freq.sp", osdi_dir, names)
    for b, t in cases.items():
        f = 25 / (got[f"tb{b}"] - got[f"ta{b}"])           # 25 periods, zero crossings of d
        assert f == pytest.approx(F[b], rel=5e-4), f"band {b}: {f:.6e} Hz, wants f{b} = {F[b]:.6e}"
        # the case tells a swapped bit order and the tail code's entry from the right one
        for wrong in {rev(b), t} - {b}:
            assert abs(F[wrong] / F[b] - 1) > 2e-3


def test_swing_is_the_table_at_the_scaled_code(osdi_dir):
    pairs = [(3, 10), (12, 3), (1, 10), (10, 5)]
    keys = [f"{b}_{t}" for b, t in pairs]
    got = run(CASES / "swing.sp", osdi_dir,
              [f"{x}{q}" for q in keys for x in ("hi", "lo", "cmhi", "cmlo")])
    for (b, t), q in zip(pairs, keys):
        want = swing(b, t)
        assert got[f"hi{q}"] == pytest.approx(want, rel=0.01), f"band {b} tail {t}: positive peak"
        assert -got[f"lo{q}"] == pytest.approx(want, rel=0.01), f"band {b} tail {t}: negative peak"
        # common mode vcm_frac * VDD (1.8 V): V(OUTP) + V(OUTN) = 2 * VCM at every point
        for x in ("cmhi", "cmlo"):
            assert got[f"{x}{q}"] == pytest.approx(2 * VCM_FRAC * 1.8, abs=1e-3)
        # the case tells the right swing from the tables read with the other code or bit order
        # (and from the first form of the model, the table times r_b)
        for wrong in (swing(t, b), swing(rev(b), t), swing(b, rev(t)), A[t], R[b] * A[t]):
            assert abs(wrong / want - 1) > 0.03


def test_enable_low_and_rising(osdi_dir):
    got = run(CASES / "en.sp", osdi_dir,
              ["pre1", "hi2", "lo2", "ten", "fin1", "t90", "envfin", "env90"])
    # EN low: no swing, before EN rises (N1) and for the whole run (N2, whose swing would be 1.335 V)
    assert got["pre1"] < 1e-3
    assert max(got["hi2"], -got["lo2"]) < 1e-3
    # EN rising at ten: the swing settles to a(r3 * 12) and reaches 90 % after ln(10) * tau
    assert got["ten"] == pytest.approx(5.01e-9, abs=2e-12)
    assert got["fin1"] == pytest.approx(swing(3, 12), rel=0.01)
    assert (got["t90"] - got["ten"]) / TAU == pytest.approx(math.log(10), rel=0.10), \
        "the output's peak through 90 % of its final value"
    # the envelope node itself, unsampled: tight
    assert (got["env90"] - got["ten"]) / TAU == pytest.approx(math.log(10), rel=0.02)


def test_operating_point_with_en_high_and_low(osdi_dir):
    names = ["p1op", "m1op", "p2op", "m2op", "ph1op", "amp1op", "ph2op", "amp2op",
             "p1tr", "m1tr", "p2tr", "m2tr", "fph1"]
    got = run(CASES / "dc.sp", osdi_dir, names)        # any singular matrix or stepping raises
    vcm, swing0 = VCM_FRAC * 1.62, swing(10, 5)
    for when in ("op", "tr"):                          # .op, and the transient's own op
        # EN high: the phase starts at 0, the envelope at its target: OUTP above OUTN by the swing
        assert got[f"p1{when}"] - got[f"m1{when}"] == pytest.approx(swing0, rel=1e-5)
        assert (got[f"p1{when}"] + got[f"m1{when}"]) / 2 == pytest.approx(vcm, abs=1e-6)
        # EN low: no swing, both outputs at the common mode
        assert abs(got[f"p2{when}"] - got[f"m2{when}"]) < 1e-6
        assert (got[f"p2{when}"] + got[f"m2{when}"]) / 2 == pytest.approx(vcm, abs=1e-6)
    assert got["ph1op"] == 0 and got["ph2op"] == 0
    assert got["amp1op"] == pytest.approx(swing0, rel=1e-5) and abs(got["amp2op"]) < 1e-6
    # the phase node after 100 ns (1.5e3 rad) is 2 pi f10 t: exact, no drift from its size
    assert got["fph1"] == pytest.approx(F[10], rel=1e-7)


@pytest.mark.parametrize("case", ["unknown parameter", "missing osdi", "missing measure"])
def test_a_broken_run_is_seen(osdi_dir, tmp_path, case):
    if case == "unknown parameter":                    # f16 on the card: ngspice only warns
        with pytest.raises(NgspiceError, match=r"unrecognized parameter \(f16\)"):
            run(CASES / "bad_param.sp", osdi_dir, ["ta", "tb"])
    elif case == "missing osdi":                       # an empty folder: no pewlc_vco.osdi
        with pytest.raises(NgspiceError, match=r"pewlc_vco\.osdi couldn't be loaded"):
            run(CASES / "freq.sp", tmp_path, ["ta0", "tb0"])
    else:                                              # a name the deck does not print
        with pytest.raises(NgspiceError, match=r"measure tc0 printed 0 times"):
            run(CASES / "freq.sp", osdi_dir, ["ta0", "tc0"])
