"""spice/merge_parallel.py: parallel fingers as one instance with m, totals kept, bad lines fail."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "spice"))
from merge_parallel import MergeError, merge, spice_number  # noqa: E402


def run(src, tmp_path):
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, str(ROOT / "spice" / "merge_parallel.py"), str(src), str(out)],
                       capture_output=True, text=True)
    return p, out


def devices(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            w = line.split()
            rows[w[0]] = (w[1:], dict(x.split("=") for x in w if "=" in x))
    return rows


def test_spice_numbers_with_suffixes():
    assert spice_number("3.51496k") == pytest.approx(3514.96)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("-4e-3") == pytest.approx(-4e-3)
    with pytest.raises(MergeError):
        spice_number("4.5um")


def test_fingers_merge_with_their_totals_on_each_net(tmp_path):
    p, out = run(CASES / "fingers.spice", tmp_path)
    assert p.returncode == 0, p.stderr
    d = devices(out)
    # X1, X2 (swapped) and X3 (continued line) are one device of m 3
    nodes, par = d["X1"]
    assert "X2" not in d and "X3" not in d and par["m"] == "3"
    dnet, snet = nodes[0], nodes[2]
    # total junction area on A: 1 (X1 ad) + 4 (X2 as) + 5 (X3 ad) = 10; on B: 2 + 3 + 6 = 11
    on = {dnet: (float(par["ad"]), float(par["pd"])), snet: (float(par["as"]), float(par["ps"]))}
    assert on["A"][0] * 3 == pytest.approx(10) and on["B"][0] * 3 == pytest.approx(11)
    assert on["A"][1] * 3 == pytest.approx(4 + 10 + 12) and on["B"][1] * 3 == pytest.approx(6 + 8 + 14)
    # another width is another group; the lone nfet stays m 1 with its own areas
    assert d["X4"][1]["m"] == "2" and "X5" not in d
    assert d["X6"][1]["m"] == "1" and float(d["X6"][1]["ad"]) == pytest.approx(0.5)
    # MIM units merge; the resistor and the wiring capacitor pass as they were
    assert d["X7"][1]["m"] == "2" and "X8" not in d
    text = out.read_text()
    assert "X9 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=18" in text and "C1 A VSS 1.5f" in text
    # varactors merge by their three nets in order: three on gate A, one on gate B
    assert d["X10"][0][:3] == ["A", "VSS", "VSS"] and d["X10"][1]["m"] == "3"
    assert d["X11"][0][:3] == ["B", "VSS", "VSS"] and d["X11"][1]["m"] == "1"
    assert "X12" not in d and "X13" not in d
    assert "12 devices as 6" in p.stdout    # MOSFETs, MIMs, varactors; the resistor is not counted


def test_a_garbled_device_line_fails(tmp_path):
    p, out = run(CASES / "garbled.spice", tmp_path)
    assert p.returncode != 0 and "four nodes" in p.stderr and not out.exists()


def test_a_varactor_with_a_missing_node_fails():
    with pytest.raises(MergeError, match="three nodes"):
        merge([".subckt c A V", "X1 A V sky130_fd_pr__cap_var_hvt w=2 l=0.18", ".ends c"])


def test_a_missing_or_empty_netlist_fails(tmp_path):
    p, _ = run(tmp_path / "absent.spice", tmp_path)
    assert p.returncode != 0 and "cannot read" in p.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    p, _ = run(empty, tmp_path)
    assert p.returncode != 0 and "no subcircuit" in p.stderr


def test_merge_keeps_order_and_other_lines():
    lines = [".subckt c A B", "X1 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "R1 A B 1k",
             "X2 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1", ".ends c"]
    merged, n_in, n_out = merge(lines)
    assert merged == [".subckt c A B", "X1 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2", "R1 A B 1k",
                      ".ends c"]
    assert (n_in, n_out) == (2, 1)


def test_a_device_with_a_multiplier_fails_rather_than_losing_it():
    # Magic writes no m or nf; a netlist that has one must not be merged into a wrong count
    with pytest.raises(MergeError, match="m"):
        merge([".subckt c A B G V", "X1 A G B V sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4", ".ends c"])
    with pytest.raises(MergeError, match="nf"):
        merge([".subckt c A B", "X1 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1 nf=2", ".ends c"])
