import os
from pathlib import Path

import pytest

import residue_runs

CASES = Path(__file__).parent / "cases"
LOW, HIGH = 118.0, 134.0


def figures(residue, extracted, p3=-5.0):
    return {"residue": {"f3_ghz": residue, "p3_dbm": p3}, "extracted": {"f3_ghz": extracted, "p3_dbm": p3 + 1}}


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return folder


# CONFIGURATION

def test_corners_and_limits_come_from_the_included_limits():
    setup = residue_runs.read_config(CASES / "residue_config.toml")
    assert list(setup["corners"]) == ["tt", "ss_hot"]
    assert (setup["low"], setup["high"]) == (118.0, 134.0)
    assert setup["options"] == "reltol=1e-4 method=gear"


def test_limits_without_a_whole_core_f3_row_fail():
    with pytest.raises(ValueError, match="core_f3"):
        residue_runs.read_config(CASES / "residue_config_no_row.toml")


def test_kit_lines_take_the_corner_sections_and_typical_where_none_is_given():
    setup = residue_runs.read_config(CASES / "residue_config.toml")
    kit = Path("/kit/ihp-sg13g2")
    hot = residue_runs.kit_lines(setup["corners"]["ss_hot"], kit, setup["options"]).splitlines()
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in hot
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs" in hot
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss" in hot
    assert [".temp 85", ".param vdd=1.14", ".param vddd=1.14"] == hot[-3:]
    assert ".option seed=1 reltol=1e-4 method=gear" in hot
    typical = residue_runs.kit_lines(setup["corners"]["tt"], kit, "").splitlines()
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ" in typical
    assert ".option seed=1" in typical


# TABLE

def test_margins_are_taken_against_each_limit():
    below, above = residue_runs.margins(119.18, LOW, HIGH)
    assert below == pytest.approx(1.0) and above == pytest.approx(11.06, abs=0.01)
    below, above = residue_runs.margins(132.66, LOW, HIGH)
    assert above == pytest.approx(1.0)
    assert residue_runs.margins(117.0, LOW, HIGH)[0] < 0


def test_the_table_holds_both_runs_in_their_columns():
    text = residue_runs.table({"tt": figures(124.5, 126.0, p3=-5.26)}, LOW, HIGH)
    row = next(line for line in text.splitlines() if line.startswith("| tt"))
    assert row == "| tt | 124.50 | -5.3 | 5.51 | 7.09 | 126.00 | -4.3 | 6.78 | 5.97 |"


def test_a_kind_not_run_leaves_dashes_in_its_columns():
    runs = figures(124.5, 126.0, p3=-5.26)
    del runs["extracted"]
    text = residue_runs.table({"tt": runs}, LOW, HIGH)
    row = next(line for line in text.splitlines() if line.startswith("| tt"))
    assert row == "| tt | 124.50 | -5.3 | 5.51 | 7.09 | - | - | - | - |"


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_the_smallest_margin_is_found_in_either_order(order):
    runs = {"ss_hot": figures(119.5, 121.0), "ff_cold": figures(131.0, 133.0)}
    text = residue_runs.table({name: runs[name] for name in order}, LOW, HIGH)
    assert "1.27 % to 118 GHz, at ss_hot" in text


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_the_smallest_margin_may_lie_at_the_upper_limit(order):
    runs = {"ss_hot": figures(121.0, 121.0), "ff_cold": figures(133.0, 121.0)}
    text = residue_runs.table({name: runs[name] for name in order}, LOW, HIGH)
    assert "0.75 % to 134 GHz, at ff_cold" in text


def test_f3_outside_either_limit_is_reported_but_the_run_without_residue_is_not_judged():
    runs = {"tt": figures(126.0, 117.0), "ss_hot": figures(117.9, 119.0), "ff_cold": figures(134.2, 133.0)}
    bad = residue_runs.outside(runs, LOW, HIGH)
    assert bad == ["ss_hot: f3 117.90 GHz", "ff_cold: f3 134.20 GHz"]
    assert residue_runs.outside({"tt": figures(118.0, 126.0)}, LOW, HIGH) == []


def test_an_empty_table_fails():
    with pytest.raises(ValueError):
        residue_runs.table({}, LOW, HIGH)


# RUNS THAT CANNOT BE READ

def test_a_crashed_ngspice_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "exit 1")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    setup = residue_runs.read_config(CASES / "residue_config.toml")
    with pytest.raises(residue_runs.RunError, match="exit 1"):
        residue_runs.run(tmp_path / "run", CASES / "core_residue_extracted.spice", setup["corners"]["tt"], tmp_path, "")


def test_an_error_line_or_a_missing_raw_file_fails(tmp_path, monkeypatch):
    setup = residue_runs.read_config(CASES / "residue_config.toml")
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'Error: unknown subckt: gt_core'")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(residue_runs.RunError, match="unknown subckt"):
        residue_runs.run(tmp_path / "run", CASES / "core_residue_extracted.spice", setup["corners"]["tt"], tmp_path, "")
    fake_ngspice(tmp_path / "bin", "exit 0")
    with pytest.raises(residue_runs.RunError, match="cal_post"):
        residue_runs.run(tmp_path / "run", CASES / "core_residue_extracted.spice", setup["corners"]["tt"], tmp_path, "")


def test_the_command_fails_on_a_missing_netlist_or_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    common = ["--config", str(CASES / "residue_config.toml"), "--table", "table.csv", "--out", str(tmp_path / "out")]
    netlist = str(CASES / "core_residue_extracted.spice")
    assert residue_runs.main(common + ["--residue", str(tmp_path / "none.spice"), "--extracted", netlist]) == 1
    assert residue_runs.main(common + ["--residue", netlist, "--extracted", netlist, "--corner", "ff_hot"]) == 1
    assert not (tmp_path / "out" / "table.md").exists()


def test_the_command_fails_when_a_run_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "exit 1")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = str(CASES / "core_residue_extracted.spice")
    code = residue_runs.main(["--config", str(CASES / "residue_config.toml"), "--table", "table.csv", "--out",
                              str(tmp_path / "out"), "--residue", netlist, "--extracted", netlist])
    assert code == 1
    assert not (tmp_path / "out" / "table.md").exists()
