import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import wide_space

SCRIPT = Path(__file__).parents[1] / "layout" / "wide_space.py"
M1, M2, M3 = (8, 0), (10, 0), (30, 0)


def draw(tmp_path, boxes, name="t"):
    """A GDS of one cell holding the given (layer, x0, y0, x1, y1) boxes."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (number, datatype), *box in boxes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return str(path)


def counts(gds, top="t"):
    layout, cell = wide_space.load(gds, top)
    return {rule[0]: len(wide_space.misses(layout, cell, rule)) for rule in wide_space.RULES}


def only(rule, count=1):
    return {name: count if name == rule else 0 for name, *_ in wide_space.RULES}


# KNOWN ANSWERS: a 1.85 um x 1.555 um block under a 7 um wide line
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.22, 1), (0.24, 0), (0.25, 0)])
def test_space_beside_a_wide_metal3_line(tmp_path, gap, expected):
    gds = draw(tmp_path, [(M3, 0, 0, 1.85, 1.555), (M3, -2, 1.555 + gap, 5, 4)])
    assert counts(gds) == only("M3.e", expected)


def test_either_line_may_be_the_wide_one(tmp_path):
    # a 0.3 um line 0.23 um beside a 2 um one, with the wide one below and then above
    below = draw(tmp_path, [(M3, 0, 0, 5, 2), (M3, 0, 2.23, 5, 2.53)], "below")
    above = draw(tmp_path, [(M3, 0, 0, 5, 0.3), (M3, 0, 0.53, 5, 2.53)], "above")
    assert counts(below, "below") == only("M3.e")
    assert counts(above, "above") == only("M3.e")


def test_two_narrow_lines_are_free(tmp_path):
    gds = draw(tmp_path, [(M3, 0, 0, 5, 0.3), (M3, 0, 0.53, 5, 0.83)])
    assert counts(gds) == only("M3.e", 0)


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_parallel_run_over_one_micron(tmp_path, run, expected):
    gds = draw(tmp_path, [(M3, 0, 0, run, 2), (M3, -3, 2.23, 5, 4)])
    assert counts(gds) == only("M3.e", expected)


def test_metal1_takes_its_own_width_and_space(tmp_path):
    # 0.35 um lines 0.2 um apart: wide on Metal1 (0.3), not on Metal2 (0.39), and 0.2 is clear of Metal2's 0.24 only
    # for narrow lines
    boxes = [(layer, 0, y, 5, y + 0.35) for layer in (M1, M2) for y in (0, 0.55)]
    assert counts(draw(tmp_path, boxes)) == only("M1.e")


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.6, 0)])
def test_space_beside_a_line_over_ten_microns(tmp_path, gap, expected):
    gds = draw(tmp_path, [(M3, 0, 0, 12, 12), (M3, 0, 12 + gap, 12, 24)])
    assert counts(gds) == only("M3.f", expected)


# THE COMMAND
def test_command_fails_on_a_miss_and_passes_a_clean_cell(tmp_path):
    bad = draw(tmp_path, [(M3, 0, 0, 1.85, 1.555), (M3, -2, 1.785, 5, 4)], "bad")
    good = draw(tmp_path, [(M3, 0, 0, 1.85, 1.555), (M3, -2, 1.795, 5, 4)], "good")
    run = subprocess.run([sys.executable, str(SCRIPT), bad, "bad"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "M3.e: 1 at (0.925, 1.67)" in run.stdout
    run = subprocess.run([sys.executable, str(SCRIPT), good, "good"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "good: 0 spaces beside wide lines under the rule over 10 rules" in run.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    good = draw(tmp_path, [(M3, 0, 0, 5, 2)], "good")
    for arguments in ([str(tmp_path / "none.gds"), "t"], [str(garbled), "t"], [good, "other"], [good]):
        run = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
        assert run.returncode != 0, arguments
        assert "0 spaces" not in run.stdout
