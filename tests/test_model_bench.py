"""The model bench's own measurements (benches/model.py): the table read at a continuous code and
its inverse, which give the model's band scale r_b, and the strict reading of the sweeps' lines.
Known answers tight enough to catch a factor of 2 or a code off by one; garbled, missing and
doubled lines must fail."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
M = importlib.util.module_from_spec(spec)
spec.loader.exec_module(M)

# a compressive table like the core's: nothing below code 3, then rising ever more slowly
TABLE = [0.0, 0.0001, 0.0002, 0.21, 0.38, 0.52, 0.65, 0.77, 0.88, 0.98, 1.06, 1.13, 1.19,
         1.25, 1.30, 1.35]


def test_swing_at_reads_between_codes_and_beyond_the_last():
    assert M.swing_at(TABLE, 8) == pytest.approx(0.88)
    assert M.swing_at(TABLE, 8.5) == pytest.approx(0.93)
    assert M.swing_at(TABLE, 16) == pytest.approx(1.40)      # along the last segment
    assert M.swing_at(TABLE, 3.25) == pytest.approx(0.2525)


@pytest.mark.parametrize("x", [3.3, 6.76, 8.0, 10.41, 14.9, 16.5])
def test_code_for_swing_inverts_swing_at(x):
    assert M.code_for_swing(TABLE, M.swing_at(TABLE, x)) == pytest.approx(x, abs=1e-9)


def test_code_for_swing_known_answers():
    linear = [0.1 * c for c in range(16)]
    assert M.code_for_swing(linear, 0.85) == pytest.approx(8.5)
    # the core's tt numbers: band 15 swung 0.741 V at tail 8, so r_15 = 6.76 / 8
    assert M.code_for_swing(TABLE, 0.741) / 8 == pytest.approx((6 + 0.091 / 0.12) / 8)


def test_code_for_swing_refuses_a_table_that_does_not_rise_once():
    bumpy = TABLE[:9] + [0.85] + TABLE[10:]                  # falls from 0.88 to 0.85 and rises again
    with pytest.raises(M.BenchError, match="at 3 codes"):
        M.code_for_swing(bumpy, 0.86)
    flat_top = TABLE[:14] + [1.30, 1.30]                     # never reaches 1.4
    with pytest.raises(M.BenchError, match="at 0 codes"):
        M.code_for_swing(flat_top, 1.4)


BAND = "\n".join(f"sweep: band {b} tail 8 f_ghz {2.64 - 0.027 * b:.4f} swing_v {1.08 - 0.02 * b:.4f}"
                 for b in range(16))


def test_parse_reads_every_line():
    rows = M.one_each(M.parse(BAND, "sweep", ("band", "tail", "f_ghz", "swing_v"), "band"),
                      "band", 16, "band")
    assert rows[15]["f_ghz"] == pytest.approx(2.235) and rows[0]["swing_v"] == pytest.approx(1.08)


@pytest.mark.parametrize("text, message", [
    (BAND.replace("f_ghz 2.3700", "f_ghz 2.37x"), "garbled"),
    (BAND.replace("sweep: band 10 tail 8", "sweep: band 10 tail"), "garbled"),
    (BAND.replace("f_ghz 2.3700", "f_ghz nan"), "garbled|not finite"),
    ("\n".join(BAND.split("\n")[:15]), "expected one line"),
    (BAND + "\n" + BAND.split("\n")[3], "expected one line"),
])
def test_parse_refuses_garbled_missing_or_doubled_lines(text, message):
    with pytest.raises(M.BenchError, match=message):
        M.one_each(M.parse(text, "sweep", ("band", "tail", "f_ghz", "swing_v"), "band"),
                   "band", 16, "band")


def test_with_corner_puts_the_corner_first_and_its_vdd_last():
    deck = "* title\n.include ../spice/pewlc.spice\n.param vdd=1.8\nr1 a 0 1k\n.control\n.endc\n.end\n"
    text = M.with_corner(deck, "/run/header.spice", "/run/cells.spice", "1.62", "t")
    lines = text.strip().split("\n")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f'.include "{ROOT / "spice" / "pewlc.spice"}"' in lines
    assert ".param vdd=1.8" not in lines
    assert lines[-2:] == [".param vdd=1.62", ".end"]
