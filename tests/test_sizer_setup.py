"""Spec checks, the cells' copies, corner models, and the command line on bad input."""
import os
import pathlib
import shutil

import pytest

from sizer import SizerError
from sizer import spec as specmod
from sizer.cli import build_cells, instance_values, main
from sizer.netlist import corner_models, parametrize, spice_number

CASES = pathlib.Path(__file__).parent / "cases" / "sizer"
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/combined/sky130.lib.spice")
needs_kit = pytest.mark.skipif(not os.path.isfile(LIB), reason="sky130 combined models absent")


def copy_cases(tmp_path):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    text = (CASES / "spec.toml").read_text()
    coil = (CASES / "../../../spice/coil.spice").resolve()
    text = text.replace('coil = "../../../spice/coil.spice"', f'coil = "{coil}"')
    (tmp_path / "spec.toml").write_text(text)
    return tmp_path / "spec.toml", text


def test_parametrize_replaces_only_the_named_values():
    text = (CASES / "cells" / "pewlc_xcp.spice").read_text()
    out, made = parametrize(text, "pewlc_xcp", [("XMP?", "W"), ("XMP?", "nf"), ("XMN1", "L")])
    assert set(made) == {"sz_pewlc_xcp_xmp1_w", "sz_pewlc_xcp_xmp2_w", "sz_pewlc_xcp_xmp1_nf",
                         "sz_pewlc_xcp_xmp2_nf", "sz_pewlc_xcp_xmn1_l"}
    line = next(l for l in out.splitlines() if l.startswith("XMP1"))
    assert " W={sz_pewlc_xcp_xmp1_w} nf={sz_pewlc_xcp_xmp1_nf} " in line
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in line        # expressions untouched
    assert "L=0.15" in line
    assert " L={sz_pewlc_xcp_xmn1_l} W=200 " in next(l for l in out.splitlines()
                                                      if l.startswith("XMN1"))
    with pytest.raises(SizerError, match="no instance matches"):
        parametrize(text, "pewlc_xcp", [("XMQ9", "W")])
    with pytest.raises(SizerError, match="no subcircuit"):
        parametrize(text, "pewlc_bank", [("XMP1", "W")])


def test_values_scale_and_fingers(tmp_path):
    spec = specmod.load(copy_cases(tmp_path)[0])
    _, setters = build_cells(spec)
    v = instance_values([400.0, 62.0, 100.0], setters)
    assert v["sz_pewlc_xcp_xmp1_w"] == 400.0 and v["sz_pewlc_xcp_xmp2_nf"] == 80
    assert v["sz_pewlc_xcp_xcf1_w"] == 62.0 and v["sz_pewlc_xcp_xcf2_nf"] == 12   # 12.4 -> 12
    assert v["sz_pewlc_dac_xms3_w"] == 800.0 and v["sz_pewlc_dac_xms3_nf"] == 200
    assert v["sz_pewlc_dac_xmref_w"] == 18.75 and v["sz_pewlc_dac_xmref_nf"] == 5


@needs_kit
def test_corner_models_pick_the_passive_corner():
    ss = corner_models(LIB, "ss", "high")
    assert "parameters_fet_ss.spice" in ss and "parameters_res_high.spice" in ss
    assert "parameters_cap_high.spice" in ss and "rescap/res_high__cap_high.spice" in ss
    assert "_nom" not in ss and "typical" not in ss
    ff = corner_models(LIB, "ff", "low")
    assert "parameters_cap_low.spice" in ff and "res_low__cap_low__lin.spice" in ff
    with pytest.raises(SizerError, match="no section"):
        corner_models(LIB, "nokit", "nom")


def test_spice_numbers():
    assert spice_number("50.5u") == pytest.approx(50.5e-6) and spice_number("1meg") == 1e6


@pytest.mark.parametrize("edit, match", [
    (("lower = 100\nupper = 800", "lower = 800\nupper = 100"), "not below the upper"),
    (("lower = 100\nupper = 800", "lower = 100\nupper = 100"), "not below the upper"),
    (("start = 400", "start = 900"), "outside"),
    (('"cells/pewlc_dac.spice"', '"cells/absent_dac.spice"'), "missing input"),
    (('figure = "f_b0_t8"', 'figure = "f_b0_t9"'), "does not make"),
])
def test_bad_input_stops_before_any_run_and_overwrites_nothing(tmp_path, capsys, edit, match):
    path, text = copy_cases(tmp_path)
    path.write_text(text.replace(*edit, 1))
    out = tmp_path / "out"
    out.mkdir()
    (out / "best.json").write_text("previous\n")
    rc = main(["--out", str(out), "--workers", "1", "--spec", str(path)])
    assert rc == 2
    assert match in capsys.readouterr().err
    assert (out / "best.json").read_text() == "previous\n"
    assert sorted(os.listdir(out)) == ["best.json"]


def test_missing_spec_is_an_error(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--workers", "1",
                 "--spec", str(tmp_path / "none.toml")]) == 2
    assert "cannot read the sizer spec" in capsys.readouterr().err
