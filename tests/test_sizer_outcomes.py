"""The three outcomes of an ngspice run (design review R9), from logs in tests/cases/sizer/logs."""
import pathlib

import numpy as np
import pytest

from sizer import SizerError
from sizer.ngspice import AC_FILES, TRAN_FILE, classify_log, read_outcome

LOGS = pathlib.Path(__file__).parent / "cases" / "sizer" / "logs"
RUN = {"edge": 1e-9, "window": 200e-9, "settle_tol": 0.10, "swing_floor": 0.01}


def write_data(folder, gn=0.01, amp=1.0):
    """Data files as the deck writes them: an analytic tank and a synthetic start-up."""
    f = np.linspace(1.5e9, 3.5e9, 801)
    w = 2 * np.pi * f
    ycoil = 1 / (3.08 + 1j * w * 2e-9)
    vd = 1 / (ycoil + 1j * w * 2.107e-12 - gn)
    ic = vd * ycoil
    rows = np.column_stack([f, vd.real, vd.imag, ic.real, ic.imag])
    for name in AC_FILES.values():
        np.savetxt(folder / name, rows, header="frequency vd vd ic ic", comments=" ")
    t = np.linspace(0, 201e-9, 80401)
    env = np.where(t > 1e-9, amp * (1 - np.exp(-(t - 1e-9) / 10e-9)), 0)
    np.savetxt(folder / TRAN_FILE, np.column_stack([t, env * np.sin(2 * np.pi * 2.4e9 * t)]),
               header="time vd", comments=" ")


def test_result(tmp_path):
    write_data(tmp_path)
    kind, figs = read_outcome((LOGS / "result.log").read_text(), tmp_path, RUN)
    assert kind == "result"
    assert figs["itail_t15"] == 3.7191e-3 and figs["vcm_t15"] == 1.004429
    assert figs["f_b0_t8"] == pytest.approx(2.4394e9, rel=1e-4)   # sqrt(1/LC - (Rs/L)^2) / 2 pi
    assert figs["swing_b15_t15"] == pytest.approx(1.0, rel=3e-3)
    assert figs["settle_b15_t15"] == pytest.approx(23e-9, abs=1.5e-9)   # 10 ns * ln 10


def test_result_that_did_not_oscillate_scores_a_finite_penalty(tmp_path):
    write_data(tmp_path, amp=1e-4)
    kind, figs = read_outcome((LOGS / "result.log").read_text(), tmp_path, RUN)
    assert kind == "result" and figs["swing_b15_t15"] == 0 and figs["settle_b15_t15"] == 200e-9


def test_infeasible(tmp_path):
    kind, message = read_outcome((LOGS / "infeasible.log").read_text(), tmp_path, RUN)
    assert kind == "infeasible" and "Timestep too small" in message


@pytest.mark.parametrize("log, match", [("truncated.log", "no end marker"),
                                        ("garbled.log", "not a number"),
                                        ("nan.log", "nan"),
                                        ("error.log", "no such vector"),
                                        ("missing.log", "lacks the figures itail_t15")])
def test_errors(tmp_path, log, match):
    write_data(tmp_path)
    with pytest.raises(SizerError, match=match):
        read_outcome((LOGS / log).read_text(errors="replace"), tmp_path, RUN)


def test_missing_data_file_is_an_error(tmp_path):
    write_data(tmp_path)
    (tmp_path / TRAN_FILE).unlink()
    with pytest.raises(SizerError, match="cannot read"):
        read_outcome((LOGS / "result.log").read_text(), tmp_path, RUN)


def test_nonzero_exit_is_an_error_even_with_a_marker():
    with pytest.raises(SizerError, match="code 1"):
        classify_log((LOGS / "result.log").read_text(), returncode=1)


def test_a_garbled_log_with_no_structure_fails():
    with pytest.raises(SizerError):
        classify_log("\x00\x17ngsp%%ice 12 -> ech\nsizer_end = 1x\n")
