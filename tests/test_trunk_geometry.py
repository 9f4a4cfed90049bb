"""runs/rc/trunk_geometry.py: a net's m4 and m5 resistance from its drawn geometry."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
# (the cases are drawn by the tests themselves, into a folder of their own run)
CASES = Path(tempfile.mkdtemp(prefix="trunk_cases_"))
SCRIPT = ROOT / "runs" / "rc" / "trunk_geometry.py"
KIT_HIGH = {"rm5": 0.03361, "rm4": 0.0533, "rcvia4": 0.7377}
LAYERS = {"m4": (71, 20), "via4": (71, 44), "m5": (72, 20)}


def write(name, shapes, pins=()):
    # write a one-cell GDS of boxes in um, and pins on m5 (label and pin box)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trunk_case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for label, box in pins:
        cell.shapes(layout.layer(72, 16)).insert(db.DBox(*box))
        centre = db.DBox(*box).center()
        cell.shapes(layout.layer(72, 5)).insert(db.DText(label, centre.x, centre.y))
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.gds"
    # (no timestamps, so that a run rewrites the same bytes)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def run(gds, *options):
    p = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(gds), *options], capture_output=True, text=True)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^trunk_geometry: (\w+) \(.*?: ([\d.]+) ohm", p.stdout, re.M)}
    return p, figures


def test_a_rectangle_of_m5_gives_its_squares():
    # 50 um by 2 um: 25 squares between its two ends
    gds = write("m5_rectangle", [("m5", (0, 0, 50, 2))])
    p, figures = run(gds, "--terminal", "0,0,0.1,2:m5", "--target", "far=49.9,0,50,2:m5")
    assert p.returncode == 0, p.stderr
    assert figures["far"] == pytest.approx(KIT_HIGH["rm5"] * 25, rel=0.02)
    assert "worst far" in p.stdout


def test_typical_values_are_read_from_the_kit():
    gds = write("m5_rectangle", [("m5", (0, 0, 50, 2))])
    high = run(gds, "--terminal", "0,0,0.1,2", "--target", "far=49.9,0,50,2")[1]["far"]
    typical = run(gds, "--terminal", "0,0,0.1,2", "--target", "far=49.9,0,50,2", "--values", "typical")[1]["far"]
    # the kit's typical m5 is 0.0285 ohm a square
    assert typical / high == pytest.approx(0.0285 / KIT_HIGH["rm5"], rel=0.01)


def test_a_port_by_name_and_m4_alone():
    # an m4 strip 40 um by 4 um (10 squares) reached from an m5 pad through a dense via4 array
    shapes = [("m4", (0, 0, 40, 4)), ("m5", (-0.5, 0, 2, 4))]
    shapes += [("via4", (0.2 + 1.6 * i, 0.2 + 1.6 * j, 1.0 + 1.6 * i, 1.0 + 1.6 * j)) for i in range(1) for j in range(3)]
    gds = write("m4_strip", shapes, pins=[("OUTP", (-0.5, 0, 0, 4))])
    p, figures = run(gds, "--terminal", "OUTP", "--target", "m4_end=39.9,0,40,4:m4", "--target", "near=1.0,0,1.2,4:m4")
    assert p.returncode == 0, p.stderr
    # past the pad the strip is m4 alone: the far end adds 38.9 um of it to the near one
    assert figures["m4_end"] - figures["near"] == pytest.approx(KIT_HIGH["rm4"] * 38.9 / 4, rel=0.02)
    assert figures["near"] > KIT_HIGH["rcvia4"] / 3 * 0.9


def test_a_chain_through_via4_counts_each_cut_once():
    # m5 to an m4 bridge through one cut, and back to m5 through another
    shapes = [("m5", (0, 0, 10, 2)), ("m4", (9, 0, 21, 2)), ("m5", (20, 0, 30, 2)),
              ("via4", (9.1, 0.6, 9.9, 1.4)), ("via4", (20.1, 0.6, 20.9, 1.4)),
              # an m4 plate under the first m5 with no cut: no path
              ("m4", (0, 0, 8, 2))]
    gds = write("via_chain", shapes)
    p, figures = run(gds, "--terminal", "0,0,0.1,2:m5", "--target", "end=29.9,0,30,2:m5")
    assert p.returncode == 0, p.stderr
    assert "2 via4 cuts" in p.stdout
    # two cuts, about 9.5 um of m5 twice at 2 um and about 11 um of m4 at 2 um; the cuts' crowding adds a little
    least = 2 * KIT_HIGH["rcvia4"] + KIT_HIGH["rm5"] * 19 / 2 + KIT_HIGH["rm4"] * 10 / 2
    assert least < figures["end"] < 1.15 * least


def test_a_mirrored_side_matches_its_mirror_image():
    shapes = [("m5", (-30, 0, -2, 20)), ("m5", (2, 0, 30, 20)), ("m4", (-28, 0, -4, 20)), ("m4", (4, 0, 28, 20))]
    for x in (-27, -20, -13, -8):
        shapes += [("via4", (x, 1 + 1.6 * j, x + 0.8, 1.8 + 1.6 * j)) for j in range(11)]
        shapes += [("via4", (-x - 0.8, 1 + 1.6 * j, -x, 1.8 + 1.6 * j)) for j in range(11)]
    gds = write("mirror", shapes)
    # (a box that begins with a minus sign follows its option after an equals sign)
    left = run(gds, "--terminal=-30,19.9,-2,20:m5", "--target", "edge=-30,0,-2,0.1:m5")[1]["edge"]
    right = run(gds, "--terminal=-30,19.9,-2,20:m5", "--target", "edge=-30,0,-2,0.1:m5", "--mirror")[1]["edge"]
    assert left == pytest.approx(right, rel=1e-3)
    # the m4 under the m5 lowers it below m5 alone (20 um by 28 um)
    assert left < KIT_HIGH["rm5"] * 20 / 28


def test_a_target_off_the_net_fails():
    gds = write("m5_rectangle", [("m5", (0, 0, 50, 2))])
    p, figures = run(gds, "--terminal", "0,0,0.1,2", "--target", "far=49.9,0,50,2", "--target", "off=60,0,61,2")
    assert p.returncode == 1
    assert "off" in p.stdout and "no cell of the net" in p.stdout
    assert figures["far"] > 0
