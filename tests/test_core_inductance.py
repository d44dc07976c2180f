import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

import inductance
from path_digest import geometry_digest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
TABLE = ROOT / "layout" / "core_inductance.csv"
TRIALS = CASES / "inductance_trial_paths.json"


# TABLE AGAINST THE DRAWING
def test_table_matches_the_drawn_paths(tmp_path):
    written = tmp_path / "paths.json"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "gt_core.py"), "--paths", str(written)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    drawn = inductance.read_paths(written)
    table = inductance.read_table(TABLE)
    assert set(table) == set(drawn)
    for name, path in drawn.items():
        assert table[name]["geometry"] == geometry_digest(path), f"{name} was redrawn after the table was solved"
        assert table[name]["carried_by"] == path["carried_by"]


# GEOMETRY DIGEST
def test_digest_follows_the_geometry_alone():
    path = inductance.read_paths(TRIALS)["trial_two_port"]
    relabelled = dict(reversed(list(copy.deepcopy(path).items())), about="another text", carried_by="L_e")
    assert geometry_digest(relabelled) == geometry_digest(path)
    moved = copy.deepcopy(path)
    moved["rects"][1]["box"][2] = 45.0
    assert geometry_digest(moved) != geometry_digest(path)
    assert len(geometry_digest(path)) == 16


# PALACE PORT OUTPUT
def test_series_element_between_two_ports():
    l42, r42, l126, r126 = inductance.path_figures(CASES / "inductance_series_two_port.csv", 2)
    assert l42 == pytest.approx(16.5, rel=0.01) and l126 == pytest.approx(16.5, rel=0.01)
    assert r42 == pytest.approx(0.58, rel=0.01) and r126 == pytest.approx(0.58, rel=0.01)


def test_shunt_capacitance_stays_out_of_the_series_impedance():
    # Z11 of this pi network reads far from 16.5 pH, -1/Y12 does not
    l42, r42, _, _ = inductance.path_figures(CASES / "inductance_pi_two_port.csv", 2)
    assert l42 == pytest.approx(16.5, rel=0.01) and r42 == pytest.approx(0.58, rel=0.01)


def test_shorted_one_port():
    l42, r42, l126, r126 = inductance.path_figures(CASES / "inductance_shorted_one_port.csv", 1)
    assert l42 == pytest.approx(16.5, rel=0.01) and l126 == pytest.approx(16.5, rel=0.01)
    assert r42 == pytest.approx(0.58, rel=0.01)


def test_port_columns_keep_their_frequency_and_index():
    matrices = inductance.read_port_s(CASES / "inductance_pi_two_port.csv", 2)
    assert sorted(matrices) == [42_000_000_000, 126_000_000_000]
    low = inductance.series_impedance(matrices[42_000_000_000])
    high = inductance.series_impedance(matrices[126_000_000_000])
    assert high.imag == pytest.approx(3 * low.imag, rel=1e-6)


def test_capacitive_series_element_fails():
    with pytest.raises(inductance.SolveError, match="pH"):
        inductance.path_figures(CASES / "inductance_capacitive_two_port.csv", 2)


@pytest.mark.parametrize("case, ports", [
    ("inductance_garbled.csv", 2),
    ("inductance_one_frequency.csv", 2),
    ("inductance_shorted_one_port.csv", 2),
    ("absent.csv", 1),
])
def test_garbled_short_or_missing_output_fails(case, ports):
    with pytest.raises(inductance.SolveError):
        inductance.path_figures(CASES / case, ports)


# TABLE READER
def test_table_reads_back():
    rows = inductance.read_table(CASES / "core_inductance_good.csv")
    assert rows["tank_1"] == {"carried_by": "L_d", "geometry": "b2c77b8ccaa1a87f", "l42_ph": 16.85, "r42_ohm": 0.8925,
                              "l126_ph": 16.78, "r126_ohm": 1.1965}
    assert rows["emitter_1"]["carried_by"] is None


def test_table_written_is_read_alike(tmp_path):
    table = tmp_path / "table.csv"
    inductance.write_table(table, [{"path": "strap", "carried_by": "L_e", "geometry": "0123456789abcdef",
                                    "figures": [5.123, 0.2, 4.9, 0.31]}], {"gds2palace": "0.9.2", "palace": "0.18"})
    assert inductance.read_table(table)["strap"]["l42_ph"] == 5.12


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(inductance.SolveError):
        inductance.read_table(CASES / "core_inductance_garbled.csv")
    with pytest.raises(inductance.SolveError):
        inductance.read_table(tmp_path / "absent.csv")
    untitled = tmp_path / "untitled.csv"
    untitled.write_text("\n".join((CASES / "core_inductance_good.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(inductance.SolveError):
        inductance.read_table(untitled)


# PATH INPUT
def test_trial_paths_read():
    paths = inductance.read_paths(TRIALS)
    assert len(paths["trial_two_port"]["ports"]) == 2 and len(paths["trial_one_port"]["ports"]) == 1


@pytest.mark.parametrize("change", ["three ports", "empty box", "unknown carrier", "no units", "thick port",
                                    "port off the line", "port off the plane"])
def test_bad_paths_fail(tmp_path, change):
    document = json.loads(TRIALS.read_text())
    path = document["paths"]["trial_two_port"]
    if change == "three ports":
        path["ports"].append(copy.deepcopy(path["ports"][0]))
    elif change == "empty box":
        path["rects"][0]["box"] = [1.0, 0.0, 1.0, 2.0]
    elif change == "thick port":
        path["ports"][1]["box"] = [45.5, -4.0, 46.5, 4.0]
    elif change == "port off the line":
        path["ports"][1]["box"] = [45.6, -4.0, 45.7, 4.0]
    elif change == "port off the plane":
        path["rects"][0]["box"][2] = 45.0
    elif change == "unknown carrier":
        path["carried_by"] = "L_x"
    else:
        del document["units"]
    file = tmp_path / "paths.json"
    file.write_text(json.dumps(document))
    with pytest.raises(inductance.SolveError):
        inductance.read_paths(file)


def test_driver_fails_without_its_input(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "inductance.py"), "--paths", str(tmp_path / "absent.json"),
                          "--out", str(tmp_path / "table.csv")], capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "table.csv").exists()


# SOLVER LOG
def test_converged_solver_log_passes():
    inductance.check_palace_log(CASES / "inductance_palace_converged.log")


@pytest.mark.parametrize("case", ["inductance_palace_unconverged.log", "inductance_shorted_one_port.csv", "absent.log"])
def test_unconverged_or_missing_solver_log_fails(case):
    with pytest.raises(inductance.SolveError):
        inductance.check_palace_log(CASES / case)
