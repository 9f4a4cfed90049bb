"""One real candidate at one corner in ngspice, on the toy cells (about 7 s)."""
import os
import pathlib
import shutil

import pytest

from sizer import spec as specmod
from sizer.cli import instance_values, prepare

CASES = pathlib.Path(__file__).parent / "cases" / "sizer"
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/combined/sky130.lib.spice")


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isfile(LIB),
                    reason="needs ngspice and the sky130 combined models")
def test_one_candidate_at_tt(tmp_path):
    spec = specmod.load(CASES / "spec.toml")
    pool, setters = prepare(spec, str(tmp_path / "work"), 1, 1, False)
    try:
        kind, figs = pool[0].evaluate("tt", instance_values([400, 60, 64], setters))
    finally:
        pool[0].close()
    assert kind == "result"
    # the toy core oscillates at tt: margin above 1, a swing, a tank in the sweep
    assert figs["gm_ratio_b15_t15"] > 1.5 and figs["swing_b15_t15"] > 0.1
    assert 2.0e9 < figs["f_b15_t8"] < figs["f_b0_t8"] < 3.5e9
    assert 3.0e-3 < figs["itail_t15"] < 4.2e-3
    assert 0 < figs["settle_b15_t15"] < 200e-9
