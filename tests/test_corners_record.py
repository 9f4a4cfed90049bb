"""runs/corners/record.py: the sixteen-corner record from the benches' run logs."""
import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "corners"


def record(tmp_path, *options):
    out = tmp_path / "record"
    p = subprocess.run([sys.executable, str(ROOT / "runs" / "corners" / "record.py"), str(CASES / "spec"), str(out),
                        "--config", str(CASES / "corners.toml"), "--signoff", str(CASES / "corners.toml"),
                        "--label", "test", *options],
                       capture_output=True, text=True)
    print(p.stdout, p.stderr)
    return p, out


def rows(out):
    lines = [line for line in (out / "corners.csv").read_text().split("\n") if line and not line.startswith("#")]
    return {row["corner"]: row for row in csv.DictReader(lines)}


def test_every_figure_of_a_good_corner(tmp_path):
    p, out = record(tmp_path, "--corners", "ss_lv_hot_caplow")
    assert p.returncode == 0, p.stderr
    row = rows(out)["ss_lv_hot_caplow"]
    assert (row["process"], row["vdd"], row["temp"], row["passives"]) == ("ss", "1.62", "85", "low")
    assert float(row["f_band0_ghz"]) == pytest.approx(2.67484)
    assert float(row["f_band15_ghz"]) == pytest.approx(2.29418)
    assert float(row["step_max_mhz"]) == pytest.approx(32.279)
    assert float(row["step_min_mhz"]) == pytest.approx(18.740)
    assert float(row["drift_max_mhz"]) == pytest.approx(0.1134)
    assert float(row["startup_ns"]) == pytest.approx(26.98)
    assert float(row["fullscale_v"]) == pytest.approx(1.2757)
    assert row["status"] == "ok"


def test_readme_names_the_run_and_the_worst_corner(tmp_path):
    p, out = record(tmp_path, "--corners", "ss_lv_hot_caplow")
    text = (out / "README.md").read_text()
    assert "1 of the 4 in the configuration (narrowed by CORNERS: not the record)" in text
    assert "extracted (Magic, capacitance only, parallel fingers merged): pewlc_xcp; schematic: pewlc_det" in text
    assert "2 leaf instances, 3 capacitors (50.0 fF in all), 0 resistors" in text
    assert "| band 15 (tail code 8), GHz | 2.29418 | ss_lv_hot_caplow | band_bottom: at most 2.3 GHz | yes |" in text


def test_failed_corners_are_written_and_fail_the_script(tmp_path):
    p, out = record(tmp_path)
    assert p.returncode == 1
    got = rows(out)
    assert list(got) == ["ss_lv_hot_caplow", "ff_lv_cold_caphigh", "ss_hv_cold_caphigh", "ff_hv_hot_caplow"]
    assert got["ss_lv_hot_caplow"]["status"] == "ok"
    # the band bench stopped: its figures are missing, the start-up's are kept
    stopped = got["ff_lv_cold_caphigh"]
    assert stopped["status"].startswith("failed: band: ngspice said 'Error: band 1")
    assert "band: f_top_ghz printed 0 times" in stopped["status"]
    assert stopped["f_band0_ghz"] == "" and float(stopped["startup_ns"]) == pytest.approx(31.5)
    # a figure printed twice, and a start-up run with an error after its figures
    doubled = got["ss_hv_cold_caphigh"]["status"]
    assert "band: f_top_ghz printed 2 times" in doubled and "startup: ngspice said 'Error: no such vector t110'" in doubled
    other = got["ff_hv_hot_caplow"]["status"]
    assert "not at ff_hv_hot_caplow's conditions" in other and "startup:" in other
    assert "3 of the 4 corners failed" in (out / "README.md").read_text()


def test_cells_other_than_the_signoffs_fail_the_record(tmp_path):
    p, out = record(tmp_path, "--corners", "ss_lv_hot_caplow", "--signoff", str(ROOT / "signoff" / "pewlc.toml"))
    assert p.returncode == 1 and "differs from" in p.stdout
    assert rows(out)["ss_lv_hot_caplow"]["status"] == "ok"
    assert "not the cells of pewlc.toml: library, cell, spice differ" in (out / "README.md").read_text()


def test_a_corner_not_in_the_configuration_is_refused(tmp_path):
    p, out = record(tmp_path, "--corners", "tt")
    assert p.returncode != 0 and "corners not in" in p.stderr
    assert not (out / "corners.csv").exists()


def test_list_prints_the_configurations_corners():
    p = subprocess.run([sys.executable, str(ROOT / "runs" / "corners" / "record.py"), "--list", "--config", str(CASES / "corners.toml")],
                       capture_output=True, text=True)
    assert p.stdout.strip() == "ss_lv_hot_caplow,ff_lv_cold_caphigh,ss_hv_cold_caphigh,ff_hv_hot_caplow"


def test_the_datasheet_table_takes_only_a_whole_record(tmp_path):
    table = tmp_path / "corners.md"
    datasheet = [sys.executable, str(ROOT / "docs" / "datasheet" / "corners.py"), "--out", str(table)]
    _, out = record(tmp_path)
    p = subprocess.run(datasheet + ["--record", str(out / "corners.csv"), "--config", str(CASES / "corners.toml")],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "ff_lv_cold_caphigh failed" in p.stderr and not table.exists()
    # a configuration of the one good corner
    one = tmp_path / "one.toml"
    one.write_text('[[corner]]\nname = "ss_lv_hot_caplow"\nprocess = "ss"\nvdd = 1.62\ntemp = 85\nres = "low"\ncap = "low"\n')
    _, out = record(tmp_path, "--corners", "ss_lv_hot_caplow")
    p = subprocess.run(datasheet + ["--record", str(out / "corners.csv"), "--config", str(one)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    text = table.read_text()
    assert "| ss_lv_hot_caplow | ss | 1.62 | 85 | low | 2.6748 | 2.2942 | 32.28 | 18.74 | 0.113 | 27.0 | 1.276 |" in text
    assert "| worst | | | | | **2.6748** (ss_lv_hot_caplow)" in text
