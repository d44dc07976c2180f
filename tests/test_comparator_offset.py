import numpy as np
import pytest

import comparator_offset as co

PERIOD = 10e-9
VDD = 1.2
STEP = 1e-3          # input step per cycle
EDGE = 50e-12


def synthetic(trip, cycles=20, glitch_cycle=None, low_glitch_cycle=None, first=-8e-3, rest=0.35):
    """CLK high for the first half of each period, CMP decided 200 ps after each falling edge.

    The input is a staircase that moves 1 ns after each falling edge, so a reader that
    takes the input at the rising edge is off by one whole step. Only the positive input
    moves, so the common mode is rest + vdiff / 2, as in the bench."""
    time = np.arange(0, cycles * PERIOD, 10e-12)
    phase = np.mod(time, PERIOD)
    clk = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, VDD, VDD, 0, 0])

    cycle = np.floor((time - PERIOD / 2 - 1e-9) / PERIOD).astype(int) + 1
    vdiff = first + STEP * cycle
    vcm = rest + vdiff / 2
    cmp_ = np.zeros_like(time)
    for k in range(cycles):
        fall = k * PERIOD + PERIOD / 2
        decided = first + STEP * k > trip
        after = time >= fall + 200e-12
        cmp_[after] = VDD if decided else 0.0
    if glitch_cycle is not None:
        start = (glitch_cycle + 1) * PERIOD + 2e-9
        cmp_[(time > start) & (time < start + 100e-12)] = VDD - cmp_[(time > start) & (time < start + 100e-12)]
    if low_glitch_cycle is not None:
        start = low_glitch_cycle * PERIOD + PERIOD / 2 + 3e-9
        cmp_[(time > start) & (time < start + 100e-12)] = VDD - cmp_[(time > start) & (time < start + 100e-12)]
    supply = np.full_like(time, VDD)
    return np.column_stack((time, clk, cmp_, vdiff, vcm, supply))


def write(path, data, header=" ".join(co.COLUMNS)):
    lines = [header] + [" ".join(f"{x:.12e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = co.main([str(path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {k: float(v) for k, v in figures.items()}


# KNOWN ANSWERS

@pytest.mark.parametrize("trip", [2.5e-3, -3.5e-3])
def test_offset_known_answer_both_signs(tmp_path, capsys, trip):
    status, figures = run(write(tmp_path / "w.txt", synthetic(trip)), capsys)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(trip * 1e3, abs=0.05)
    assert figures["cmp_glitches"] == 0


def test_offset_is_read_at_the_falling_edge(tmp_path):
    wave = co.read_waveforms(write(tmp_path / "w.txt", synthetic(2.5e-3)))
    inputs, common, levels = co.decisions(wave, skip=2)
    # Input at the falling edge of cycle k is first + k steps, one step below what the rising edge sees.
    assert inputs[0] == pytest.approx(-8e-3 + 2 * STEP, abs=1e-6)
    assert levels[inputs > 2.5e-3].all() and not levels[inputs < 2.5e-3].any()


@pytest.mark.parametrize("rest, trip", [(0.243, -3.5e-3), (0.490, 2.5e-3)])
def test_common_mode_known_answer(tmp_path, capsys, rest, trip):
    status, figures = run(write(tmp_path / "w.txt", synthetic(trip, rest=rest)), capsys)
    assert status == 0
    # the trip lies half a step past the last 0 decision, where vcm is rest + vdiff / 2
    assert figures["vcm_mv"] == pytest.approx((rest + trip / 2) * 1e3, abs=0.3)


def test_common_mode_at_trip_in_both_orders():
    inputs = np.array([-2e-3, -1e-3, 0.0, 1e-3, 4e-3])
    common = np.array([0.30, 0.31, 0.33, 0.36, 0.40])
    assert co.common_mode_at(inputs, common, 0.5e-3) == pytest.approx(0.345)
    assert co.common_mode_at(inputs[::-1], common[::-1], 0.5e-3) == pytest.approx(0.345)


def test_trip_point_between_unequal_neighbours_in_both_orders():
    inputs = np.array([-2e-3, -1e-3, 0.0, 1e-3, 4e-3])
    levels = np.array([False, False, False, True, True])
    assert co.trip_point(inputs, levels) == pytest.approx(0.5e-3)
    assert co.trip_point(inputs[::-1], levels[::-1]) == pytest.approx(0.5e-3)


def test_trip_point_tolerates_one_stray_decision():
    inputs = np.arange(-5, 6) * 1e-3
    levels = inputs > 0.5e-3
    levels[4] = True
    assert abs(co.trip_point(inputs, levels)) < 1.1e-3


def test_decision_time_is_measured_from_the_falling_edge(tmp_path, capsys):
    status, figures = run(write(tmp_path / "w.txt", synthetic(2.5e-3)), capsys)
    assert status == 0
    # CLK crosses mid-swing 25 ps into its edge, CMP steps 200 ps after the edge starts
    assert figures["decision_ns"] == pytest.approx(0.175, abs=0.01)


# HOLD CHECK

def test_glitch_while_clock_high_is_counted(tmp_path, capsys):
    status, figures = run(write(tmp_path / "w.txt", synthetic(2.5e-3, glitch_cycle=12)), capsys)
    assert status == 0
    assert figures["cmp_glitches"] == 2


def test_change_while_clock_low_is_not_counted(tmp_path, capsys):
    status, figures = run(write(tmp_path / "w.txt", synthetic(2.5e-3, low_glitch_cycle=12)), capsys)
    assert status == 0
    assert figures["cmp_glitches"] == 0


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert co.main([str(tmp_path / "none.txt")]) != 0


def test_garbled_value_fails(tmp_path, capsys):
    data = write(tmp_path / "w.txt", synthetic(2.5e-3))
    text = data.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    data.write_text("\n".join(text))
    assert co.main([str(data)]) != 0


def test_wrong_columns_fail(tmp_path, capsys):
    data = write(tmp_path / "w.txt", synthetic(2.5e-3), header="time v(clk) v(cmp) vdiff supply vcm")
    assert co.main([str(data)]) != 0


def test_missing_common_mode_column_fails(tmp_path, capsys):
    data = write(tmp_path / "w.txt", np.delete(synthetic(2.5e-3), 4, axis=1),
                 header="time v(clk) v(cmp) vdiff supply")
    assert co.main([str(data)]) != 0


def test_trip_outside_window_fails(tmp_path, capsys):
    assert co.main([str(write(tmp_path / "w.txt", synthetic(50e-3)))]) != 0


def test_too_few_cycles_fail(tmp_path, capsys):
    assert co.main([str(write(tmp_path / "w.txt", synthetic(-6.5e-3, cycles=3)))]) != 0


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        co.main([])
    assert stop.value.code != 0
