import os
import subprocess
import sys
from pathlib import Path

import pytest

import core_symmetry

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "layout" / "core_symmetry.py"


def figures(netlist):
    run = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return {name: float(number) for name, _, number in (line.partition(" = ") for line in run.stdout.splitlines())}


def test_equal_stages_have_no_spread():
    found = figures(CASES / "core_symmetry_equal.spice")
    assert found["c1_ground_ff"] == pytest.approx(10.0)
    assert found["c1_total_ff"] == pytest.approx(20.0)
    assert found["p3_total_ff"] == pytest.approx(10.0)
    assert found["c_spread_pct"] == found["b_spread_pct"] == found["p_spread_pct"] == 0.0


@pytest.mark.parametrize("case", ["core_symmetry_first_high.spice", "core_symmetry_last_high.spice"])
def test_one_collector_two_percent_high_in_either_place(case):
    found = figures(CASES / case)
    assert found["c_spread_pct"] == pytest.approx(100 * 0.4 / (60.4 / 3), rel=1e-4)
    assert found["c_ground_spread_pct"] == pytest.approx(100 * 0.4 / (30.4 / 3), rel=1e-4)
    assert found["b_spread_pct"] == 0.0


def test_spread_is_of_the_mean():
    assert core_symmetry.spread([1.0, 1.0, 1.02]) == pytest.approx(100 * 0.02 / (3.02 / 3))
    assert core_symmetry.spread([1.02, 1.0, 1.0]) == core_symmetry.spread([1.0, 1.0, 1.02])


def test_missing_garbled_or_unextracted_netlist_fails(tmp_path):
    for netlist in (tmp_path / "absent.spice", CASES / "core_symmetry_garbled.spice", CASES / "core_symmetry_equal.spice"):
        args = [sys.executable, str(SCRIPT), str(netlist)] + (["--cell", "nocell"] if netlist.name.endswith("equal.spice") else [])
        assert subprocess.run(args, capture_output=True).returncode != 0
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt gt_core C1 C2 C3 B1 B2 B3 P1 P2 P3 VSS\nxq C1 B1 X VSS npn13G2\n.ends gt_core\n")
    assert subprocess.run([sys.executable, str(SCRIPT), str(schematic)], capture_output=True).returncode != 0
    environment = {key: text for key, text in os.environ.items() if key != "SIGNOFF_NETLIST"}
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert run.returncode != 0 and "SIGNOFF_NETLIST" in run.stderr
