import subprocess
import sys
from pathlib import Path

import pytest

import core_residue

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "core_residue.py"
NETLIST = (CASES / "core_residue_extracted.spice").read_text()
TABLE = (CASES / "core_residue_table.csv").read_text()


def elements(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XLRC"]


def written(netlist=NETLIST, table=TABLE):
    return core_residue.with_residue(netlist, core_residue.residue(core_residue.read_table(table)))


def path_to(text, node):
    """L and R (value, far node) of the series pair that starts at node."""
    rows = elements(text)
    coil = next(words for words in rows if words[0][0] == "L" and words[1] == node)
    resistor = next(words for words in rows if words[0][0] == "R" and words[1] == coil[2])
    return float(coil[3]), float(resistor[3]), resistor[2]


# KNOWN ANSWER

@pytest.mark.parametrize("stage, emitter, collector", [
    (1, (3.9e-12, 0.21), (1.2e-12, 0.11)),
    (2, (4.4e-12, 0.26), (1.7e-12, 0.13)),
    (3, (5.1e-12, 0.31), (2.3e-12, 0.17)),
])
def test_each_stage_reaches_x_and_its_tank_through_its_own_rows(stage, emitter, collector):
    text = written()
    devices = [words for words in elements(text) if "npn13g2" in words and words[2] == f"B{stage}"]
    assert len(devices) == 2
    assert {words[1] for words in devices} == {f"stage{stage}_c"}
    assert {words[3] for words in devices} == {f"stage{stage}_e"}
    inductance, resistance, far = path_to(text, f"stage{stage}_e")
    assert (inductance, resistance, far) == (pytest.approx(emitter[0]), pytest.approx(emitter[1]), "X")
    inductance, resistance, far = path_to(text, f"stage{stage}_c")
    assert (inductance, resistance, far) == (pytest.approx(collector[0]), pytest.approx(collector[1]), f"C{stage}")


def test_wire_capacitance_and_other_devices_stay_where_they_were():
    text = written()
    for line in ("Cw0 C1 X 8.67898e-15", "Cw1 C2 VSS 9.63805e-15", "Cw2 VSS X 2.5085e-14",
                 "X20 C1 VSS cap_cmim l=17.6u w=17.6u", ".subckt gt_core VCC VSS C1 C2 C3 B1 B2 B3 X T"):
        assert line in text.splitlines()
    assert sum(1 for words in elements(text) if "npn13g2" in words) == 6
    assert sum(1 for words in elements(text) if words[0][0] in "LR") == 12


def test_carried_rows_are_left_to_their_coils():
    paths = core_residue.residue(core_residue.read_table(TABLE))
    assert set(paths) == {(kind, stage) for kind in ("emitter", "collector") for stage in (1, 2, 3)}


def test_the_command_writes_the_netlist(tmp_path):
    out = tmp_path / "gt_core.residue.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "core_residue_extracted.spice"),
                           str(CASES / "core_residue_table.csv"), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "Lresidue2_e stage2_e stage2_el 4.4e-12" in out.read_text().splitlines()


# FAILURES

def test_a_missing_row_fails():
    with pytest.raises(ValueError, match="collector_2"):
        core_residue.residue(core_residue.read_table((CASES / "core_residue_missing_row.csv").read_text()))


def test_a_garbled_number_fails():
    with pytest.raises(ValueError, match="emitter_2"):
        core_residue.read_table((CASES / "core_residue_garbled.csv").read_text())
    for bad in ("nan", "-3.9", "", "inf"):
        with pytest.raises(ValueError):
            core_residue.read_table(TABLE.replace("emitter_1,,01ab,3.9,", f"emitter_1,,01ab,{bad},"))


def test_a_short_row_or_wrong_columns_fail():
    with pytest.raises(ValueError):
        core_residue.read_table(TABLE.replace("collector_3,,06b0,2.3,0.17,2.2,0.29", "collector_3,,06b0,2.3,0.17"))
    with pytest.raises(ValueError):
        core_residue.read_table(TABLE.replace("l42_ph,r42_ohm", "l42_nh,r42_ohm"))
    with pytest.raises(ValueError):
        core_residue.read_table("# header only\n")


def test_a_residue_row_carried_or_without_a_place_fails():
    with pytest.raises(ValueError, match="carried"):
        core_residue.residue(core_residue.read_table(TABLE.replace("emitter_3,,", "emitter_3,L_e,")))
    with pytest.raises(ValueError, match="base_1"):
        core_residue.residue(core_residue.read_table(TABLE.replace("base_1,L_b,", "base_1,,")))
    with pytest.raises(ValueError, match="above 0"):
        core_residue.residue(core_residue.read_table(TABLE.replace("collector_2,,05af,1.7,0.13,", "collector_2,,05af,1.7,0,")))
    with pytest.raises(ValueError, match="twice"):
        core_residue.read_table(TABLE + "emitter_1,,01ab,3.9,0.21,3.8,0.35\n")


def test_a_stage_without_devices_fails():
    without = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("X10", "X15")))
    with pytest.raises(ValueError, match="stage 2"):
        written(without)


def test_a_netlist_without_gt_core_fails():
    with pytest.raises(ValueError, match="gt_core"):
        written(NETLIST.replace("gt_core", "gt_buffer"))
    with pytest.raises(ValueError, match="gt_core"):
        written("")


def test_a_device_off_the_tanks_fails():
    with pytest.raises(ValueError, match="tank"):
        written(NETLIST.replace("X12 C3 B3 X", "X12 VCC B3 X"))


def test_the_command_fails_with_a_message(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "core_residue_extracted.spice"),
                           str(CASES / "core_residue_missing_row.csv"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "collector_2" in done.stderr
    assert not (tmp_path / "out.spice").exists()
