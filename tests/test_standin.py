"""spice/standin.py: drawn series resistances written into merged netlists."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "standin"


def run(block, case, tmp_path, *options):
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, str(ROOT / "spice" / "standin.py"), block, str(CASES / case), str(out), *options],
                       capture_output=True, text=True)
    return p, out


def resistors(path):
    return {w[0]: (w[1], w[2], float(w[3])) for w in (line.split() for line in path.read_text().splitlines()) if w and w[0].startswith("R")}


def devices(path):
    return {w[0]: w[1:5] for w in (line.split() for line in path.read_text().splitlines()) if w and w[0].startswith("X")}


def test_fixed_capacitance_behind_its_gate_and_well_and_the_trunk(tmp_path):
    p, out = run("xcp", "xcp.spice", tmp_path, "--trunk", "0.1", "--cf", "0.8,1.2")
    assert p.returncode == 0, p.stderr
    r = resistors(out)
    assert r["Rcfgate_OUTP"] == ("OUTP_trunk", "OUTP_cfgate", 0.8)
    assert r["Rcfwell_OUTN"] == ("VSS", "VSS_cfOUTN", 1.2)
    assert r["Rtrunk_OUTP"] == ("OUTP", "OUTP_trunk", 0.1)
    d = devices(out)
    assert d["X0"] == ["VSS", "OUTP_cfgate", "VSS", "VSS_cfOUTP"]
    # the pair sits behind the trunk but not behind the fixed capacitance's paths
    assert d["X50"] == ["OUTP_trunk", "OUTN_trunk", "VDD", "VDD"]
    assert "C0 OUTP_trunk VSS 12f" in out.read_text()


def test_gate_and_well_are_not_swapped(tmp_path):
    p, out = run("xcp", "xcp.spice", tmp_path, "--trunk", "0.1", "--cf", "2,5")
    r = resistors(out)
    assert r["Rcfgate_OUTN"][2] == 2 and r["Rcfwell_OUTN"][2] == 5


def test_pair_gates_behind_a_third_of_their_poly(tmp_path):
    p, out = run("xcp", "xcp.spice", tmp_path, "--trunk", "0.1", "--cf", "1,1", "--gate", "50,200")
    assert p.returncode == 0, p.stderr
    r = resistors(out)
    # pfet finger: 50 * (5.81 / 0.17 / 3 + 0.32 / 0.17) + 200 = 863.7 ohm, 40 in parallel
    assert r["Rgate_X50"] == ("OUTN_trunk", "OUTN_gX50", pytest.approx(21.59, abs=0.01))
    # nfet finger: 50 * (6.06 / 0.19 / 3 + 0.275 / 0.19) + 200 = 803.9 ohm, 16 in parallel
    assert r["Rgate_X64"] == ("gp", "gp_gX64", pytest.approx(50.25, abs=0.01))
    d = devices(out)
    assert d["X50"] == ["OUTP_trunk", "OUTN_gX50", "VDD", "VDD"]
    # the fixed capacitance and the dummies keep their gates
    assert d["X0"][1] == "OUTP_cfgate" and d["X238"][1] == "TAIL"
    assert "Rgate_X0" not in r and "Rgate_X238" not in r


def test_each_bit_takes_a_unit_over_its_units_half_a_side(tmp_path):
    p, out = run("bank", "bank.spice", tmp_path, "--trunk", "0.1", "--unit", "32")
    assert p.returncode == 0, p.stderr
    r = resistors(out)
    assert r["Rsw_a0"][2] == pytest.approx(16)
    assert r["Rsw_k1"][2] == pytest.approx(8)
    assert r["Rsw_a2"][2] == pytest.approx(4)
    assert r["Rsw_k3"][2] == pytest.approx(2)
    d = devices(out)
    assert d["X14"] == ["k1_sw", "on1", "a1_sw", "VSS"]
    # the pull-down stays on the plate node, the plate behind the trunk
    assert d["X19"] == ["VSS", "on3", "a3", "VSS"]
    assert d["X2"][:2] == ["OUTP_trunk", "a3"]


def test_missing_or_garbled_input_fails(tmp_path):
    p, _ = run("xcp", "garbled.spice", tmp_path, "--trunk", "0.1", "--cf", "1,1")
    assert p.returncode != 0
    p, _ = run("bank", "xcp.spice", tmp_path, "--trunk", "0.1", "--unit", "30")
    assert p.returncode != 0 and "bits" in p.stderr
    p, _ = run("xcp", "xcp.spice", tmp_path, "--trunk", "0.1")
    assert p.returncode != 0
    p, _ = run("xcp", "nothere.spice", tmp_path, "--trunk", "0.1", "--cf", "1,1")
    assert p.returncode != 0
