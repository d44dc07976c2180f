import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402


def rtl_search(pattern, build):
    """Final code, code after each edge and the edge that raised done, from gt_cal in Icarus."""
    image = build / "model_sar_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_sar_tb", "-o", str(image), str(ROOT / "rtl" / "gt_cal.sv"),
                    str(ROOT / "tests" / "cases" / "model_sar_tb.sv")], check=True)
    # bit k of the plusarg is decision k, so the pattern is written last decision first
    bits = "".join(str(bit) for bit in reversed(pattern)).rjust(8, "0")
    output = subprocess.run(["vvp", "-n", str(image), f"+pattern={bits}"], check=True, capture_output=True,
                            text=True).stdout
    rows = [tuple(int(x) for x in match) for match in re.findall(r"edge (\d+) code (\d+) done (\d+)", output)]
    if len(rows) != 10:
        raise RuntimeError(f"expected 10 edges from the RTL bench, got {len(rows)}")
    done_edge = next(edge for edge, _, done in rows if done)
    return rows[-1][1], done_edge


def model_search(pattern):
    decisions = iter(pattern)
    return calibration.sar_search(lambda code: next(decisions))


def test_always_above_target_ends_at_code_zero():
    code, tried, cycles = model_search([1] * 5)
    assert code == 0
    assert tried == [16, 8, 4, 2, 1]
    assert cycles == 7


def test_always_below_target_ends_at_code_31():
    code, tried, cycles = model_search([0] * 5)
    assert code == 31
    assert tried == [16, 24, 28, 30, 31]
    assert cycles == 7


def test_a_monotone_swing_settles_next_to_its_target():
    code, tried, _ = calibration.search(lambda c: 0.30 + 0.005 * c, trip=0.4025, slope=1.0)
    assert tried == [16, 24, 20, 22, 21]
    assert code == 20


def test_comparator_offset_moves_the_trip():
    swing = lambda c: 0.30 + 0.005 * c
    assert calibration.search(swing, trip=0.4025, slope=1.0, offset=0.0)[0] == 20
    # CMP needs DET - REP above the offset, so a positive offset reads the swing as lower
    assert calibration.search(swing, trip=0.4025, slope=1.0, offset=0.012)[0] == 22


@pytest.mark.parametrize("pattern", [[1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [0, 1, 0, 1, 1], [1, 0, 1, 0, 0],
                                     [1, 1, 0, 0, 1]])
def test_the_model_search_follows_the_rtl(pattern, tmp_path):
    rtl_code, done_edge = rtl_search(pattern, tmp_path)
    code, _, cycles = model_search(pattern)
    assert code == rtl_code
    assert cycles == done_edge


def test_comparator_sigma_from_pelgrom():
    # one pair alone: sqrt(2) x 2.2 mV / sqrt(16 um^2)
    assert calibration.comparator_sigma(2.2e-3, 16.0, 3.9e-3, 1.2, 0.0) == pytest.approx(0.7778e-3, rel=1e-3)
