import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cal_post
import rawfile
import spectrum

F0 = 41.7e9
PERIOD = 10e-9


def square(time, period, delay, high=1.2, duty=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where((time >= delay) & (phase < duty), high, 0.0)


def run(amplitudes=(0.40, 0.40, 0.40), a1=1e-3, a3=0.05, target=0.40, done_at=65.2e-9, stop=78e-9, code=0b10110):
    rng = np.random.default_rng(7)
    # dense where the window lies, the 1 ns that ends 0.1 ns before the last rising clock edge
    time = np.sort(np.concatenate([np.linspace(0, stop, 20001), np.linspace(stop - 6.5e-9, stop, 26001),
                                   rng.uniform(stop - 6.5e-9, stop, 4000)]))
    time = np.unique(time)
    data = {"time": time}
    for k, amplitude in enumerate(amplitudes):
        phase = -2 * math.pi * k / 3
        data[f"v(xdut.c{k + 1})"] = 1.2 + amplitude * np.cos(2 * math.pi * F0 * time + phase) \
            + 0.02 * np.cos(3 * 2 * math.pi * F0 * time)
    data["v(load)"] = a1 * np.cos(2 * math.pi * F0 * time + 0.3) + a3 * np.cos(2 * math.pi * 3 * F0 * time + 1.1)
    data["v(xdut.vr)"] = np.full_like(time, 1.19)
    data["v(xdut.vd)"] = np.full_like(time, 1.19 - target)
    data["v(xdut.t)"] = np.full_like(time, 0.21)
    # DET - REP steps to -5, +4, -3, +2, -1 mV in the cycles that end at the falling edges 20 to 60 ns
    data["v(xdut.rep)"] = np.full_like(time, 0.35)
    data["v(xdut.det)"] = 0.35 + 1e-3 * np.interp(time, [0, 15e-9, 15.1e-9, 25e-9, 25.1e-9, 35e-9, 35.1e-9,
                                                        45e-9, 45.1e-9, 55e-9, 55.1e-9, 80e-9],
                                                  [9, 9, -5, -5, 4, 4, -3, -3, 2, 2, -1, -1])
    data["v(clk)"] = square(time, PERIOD, 5e-9)
    data["v(en)"] = np.where(time > 2e-9, 1.2, 0.0)
    data["v(done)"] = np.where(time > done_at, 1.2, 0.0) if done_at else np.zeros_like(time)
    for bit in range(5):
        data[f"v(code{bit})"] = np.full_like(time, 1.2 if code >> bit & 1 else 0.0)
    for unit in "abcde":
        data[f"i(@q.xdut.xbuf.xq{unit}.qnpn13g2[ic])"] = np.full_like(time, 1.4e-3)
    data["v(vcc)"] = np.full_like(time, 1.2)
    data["i(vcc_src)"] = np.full_like(time, -30e-3)
    data["v(vddd)"] = np.full_like(time, 1.2)
    data["i(vddd_src)"] = np.full_like(time, -0.5e-3)
    return data


def test_known_spectrum():
    result = cal_post.figures(run())
    assert result["f3_ghz"] == pytest.approx(3 * F0 / 1e9, rel=1e-4)
    assert result["p3_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 100 / 1e-3), abs=0.05)
    assert result["p1_dbm"] == pytest.approx(10 * math.log10(1e-3 ** 2 / 100 / 1e-3), abs=0.2)
    assert result["h1_rejection_db"] == pytest.approx(20 * math.log10(0.05 / 1e-3), abs=0.2)
    assert result["swing_mv"] == pytest.approx(400, rel=2e-3)
    assert result["swing_error_pct"] == pytest.approx(0, abs=0.3)
    assert result["power_mw"] == pytest.approx(30e-3 * 1.2e3 + 0.5e-3 * 1.2e3)
    assert result["code"] == 0b10110
    assert result["tail_vds_mv"] == pytest.approx(210)
    assert result["buffer_ma"] == pytest.approx(7.0)


def test_power_is_weighted_by_time_over_the_last_cycle():
    # 10 mA in the first half of each cycle on coarse steps, 50 mA in the second half on fine steps;
    # a plain mean of the samples would read near 50 mA
    data = run()
    time = data["time"]
    phase = np.mod(time - 5e-9, PERIOD) / PERIOD
    data["i(vcc_src)"] = np.where(phase < 0.5, -10e-3, -50e-3)
    data["i(vddd_src)"] = np.zeros_like(time)
    keep = (phase > 0.495) | (phase < 0.005) | (np.arange(len(time)) % 50 == 0)
    data = {name: values[keep] for name, values in data.items()}
    assert cal_post.figures(data)["power_mw"] == pytest.approx(30e-3 * 1.2e3, rel=0.01)


def test_time_mean_known_answer():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    # ramp to 1 over the first second, then flat: the mean over 0 to 4 is 3.5 / 4
    assert cal_post.time_mean(time, values, 0.0, 4.0) == pytest.approx(3.5 / 4)
    assert cal_post.time_mean(time, values, 0.5, 1.0) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        cal_post.time_mean(time, values, 1.0, 5.0)


def test_swing_is_the_mean_of_unequal_stages_in_both_orders():
    low_first = cal_post.figures(run(amplitudes=(0.36, 0.40, 0.46)))
    high_first = cal_post.figures(run(amplitudes=(0.46, 0.40, 0.36)))
    for result in (low_first, high_first):
        assert result["swing_mv"] == pytest.approx(406.7, rel=3e-3)


def test_swing_error_sign_and_magnitude():
    result = cal_post.figures(run(amplitudes=(0.30, 0.30, 0.30), target=0.40))
    assert result["swing_signed_pct"] == pytest.approx(-25, abs=0.3)
    assert result["swing_error_pct"] == pytest.approx(25, abs=0.3)
    result = cal_post.figures(run(amplitudes=(0.50, 0.50, 0.50), target=0.40))
    assert result["swing_signed_pct"] == pytest.approx(25, abs=0.3)


def test_swing_error_is_against_the_nominal_target():
    # an on-chip target 10 % low must show as error, not cancel out
    result = cal_post.figures(run(amplitudes=(0.36, 0.36, 0.36), target=0.36))
    assert result["vr_vd_mv"] == pytest.approx(360)
    assert result["swing_error_pct"] == pytest.approx(10, abs=0.3)


def test_decision_levels_at_falling_edges_in_order():
    # edges rise at 5, 15 ... ns, so the search starts at 15 ns and the strobes fall at 20, 30, 40, 50, 60 ns
    result = cal_post.figures(run())
    levels = [result.get(f"decision{number}_mv") for number in range(1, 7)]
    assert levels[:5] == pytest.approx([-5, 4, -3, 2, -1], abs=0.01)
    assert levels[5] is None


def test_cycles_count_rising_edges_to_done():
    # edges at 5, 15, ... 65 ns; done rises at 65.2 ns, after the seventh
    assert cal_post.figures(run())["cal_cycles"] == 7
    # done just before the 65 ns edge: six edges only
    assert cal_post.figures(run(done_at=64.9e-9))["cal_cycles"] == 6
    # a falling-edge count would move when done sits between 60 and 65 ns
    assert cal_post.figures(run(done_at=61e-9))["cal_cycles"] == 6


def test_cycles_and_decisions_count_from_the_start_vector():
    # EN up from 2 ns but the reset released at 24 ns: done at 65.2 ns is five edges after the release
    # (25 to 65 ns), and the search starts at the second of them, so the decisions begin at the strobe of 40 ns
    data = run()
    data["v(xdut.por_n)"] = np.where(data["time"] > 24e-9, 1.2, 0.0)
    from_release = cal_post.figures(data, start="v(xdut.por_n)")
    assert from_release["cal_cycles"] == 5
    assert from_release["decision1_mv"] == pytest.approx(-3, abs=0.01)
    assert from_release["decision3_mv"] == pytest.approx(-1, abs=0.01)
    assert "decision4_mv" not in from_release
    assert cal_post.figures(data)["cal_cycles"] == 7


def test_missing_start_vector_fails():
    with pytest.raises(ValueError):
        cal_post.figures(run(), start="v(xdut.por_n)")


def test_done_never_rising_fails_the_cycle_count():
    # the run holds eight edges after enable, so a search that never ends must read nine
    result = cal_post.figures(run(done_at=None))
    assert result["cal_cycles"] > 8
    assert result["done_seen"] == 0


def test_done_inside_window_fails():
    # the window is 73.9 to 74.9 ns, before the last edge at 75 ns
    with pytest.raises(ValueError):
        cal_post.figures(run(done_at=74.2e-9))


def test_window_ends_before_the_last_clock_edge():
    # a disturbance after the last edge at 75 ns must not reach the figures
    data = run()
    late = data["time"] > 75.05e-9
    data["v(load)"] = np.where(late, 0.5, data["v(load)"])
    data["v(xdut.c1)"] = np.where(late, 0.0, data["v(xdut.c1)"])
    result = cal_post.figures(data)
    assert result["p3_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 100 / 1e-3), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=2e-3)


def test_window_ends_before_a_last_falling_edge():
    # the run stops at 72 ns, so its last edge is the falling one at 70 ns and the window is 68.9 to 69.9 ns
    data = run(stop=72e-9)
    late = data["time"] > 70.05e-9
    data["v(load)"] = np.where(late, 0.5, data["v(load)"])
    data["v(xdut.c1)"] = np.where(late, 0.0, data["v(xdut.c1)"])
    result = cal_post.figures(data)
    assert result["p3_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 100 / 1e-3), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=2e-3)


def test_power_over_the_cycle_that_ends_with_the_window():
    # 20 mA before 62 ns and 40 mA after: the cycle 59.9 to 69.9 ns holds 2.1 ns of the first and 7.9 ns of the second
    data = run(stop=72e-9)
    data["i(vcc_src)"] = np.where(data["time"] < 62e-9, -20e-3, -40e-3)
    data["i(vddd_src)"] = np.zeros_like(data["time"])
    assert cal_post.figures(data)["power_mw"] == pytest.approx((0.21 * 20 + 0.79 * 40) * 1.2, rel=0.01)


def test_done_too_close_to_the_window_fails():
    # the window starts at 68.9 ns, so done at 66.5 ns leaves the DAC 2.4 ns, short of 3 ns
    with pytest.raises(ValueError):
        cal_post.figures(run(stop=72e-9, done_at=66.5e-9))
    assert cal_post.figures(run(stop=72e-9, done_at=65.5e-9))["done_seen"] == 1


def test_missing_vector_fails():
    data = run()
    del data["v(xdut.c2)"]
    with pytest.raises(ValueError):
        cal_post.figures(data)


def test_harmonics_refuse_short_window():
    time = np.linspace(0, 1e-11, 50)
    with pytest.raises(ValueError):
        spectrum.harmonics(time, [np.sin(time)], F0)


DECK = """raw test
v1 a 0 sin(0.5 0.25 1g)
r1 a 0 1k
.tran 1p 3n 0 5p
.control
run
write {raw} v(a)
.endc
.end
"""


def test_rawfile_reads_ngspice_output(tmp_path):
    deck = tmp_path / "raw.sp"
    deck.write_text(DECK.format(raw="out.raw"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "out.raw")
    expected = 0.5 + 0.25 * np.sin(2 * math.pi * 1e9 * data["time"])
    assert np.max(np.abs(data["v(a)"] - expected)) < 2e-3


def test_rawfile_garbled_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(ValueError):
        rawfile.read(path)
    path.write_text("nothing here\n")
    with pytest.raises(ValueError):
        rawfile.read(path)


def test_command_fails_on_missing_file(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches/post/cal_post.py"
    done = subprocess.run([sys.executable, script, str(tmp_path / "none.raw")], capture_output=True, text=True)
    assert done.returncode != 0


def ring(offsets=(0.10, 0.10, 0.10)):
    """A ring run at a fixed code with bases saved; each base swings 0.5 V about VCC - 0.02 V, in anti-phase
    with its collector's 0.4 V, then lifted by its own offset, so stage k's V_BC peaks at 0.88 V + offset."""
    time = np.linspace(0, 3e-9, 30001)
    data = {"time": time}
    for k, offset in enumerate(offsets):
        phase = 2 * math.pi * F0 * time - 2 * math.pi * k / 3
        data[f"v(c{k + 1})"] = 1.2 + 0.4 * np.cos(phase)
        data[f"v(b{k + 1})"] = 1.18 - 0.5 * np.cos(phase) + offset
    data["v(load)"] = 0.05 * np.cos(2 * math.pi * 3 * F0 * time)
    data["v(t)"] = np.full_like(time, 0.4)
    data["v(vcc)"] = np.full_like(time, 1.2)
    data["i(vcc_src)"] = np.full_like(time, -30e-3)
    data["v(vddd)"] = np.full_like(time, 1.2)
    data["i(vddd_src)"] = np.zeros_like(time)
    return data


def test_vbc_peak_known_answer():
    result = cal_post.ring_figures(ring(), prefix="", bases=True)
    assert result["vbc_peak_mv"] == pytest.approx(880 + 100, abs=0.5)
    assert "vbc_peak_mv" not in cal_post.ring_figures(ring(), prefix="")


def test_vbc_peak_is_the_largest_stage_in_both_orders():
    for offsets in ((0.0, 0.05, -0.2), (-0.2, 0.05, 0.0)):
        assert cal_post.ring_figures(ring(offsets), prefix="", bases=True)["vbc_peak_mv"] == pytest.approx(930, abs=0.5)


def test_vbc_peak_sign():
    # a base that swings in phase with its collector never forward-biases the junction
    data = ring((0.0, 0.0, 0.0))
    for k in (1, 2, 3):
        data[f"v(b{k})"] = 2 * 1.18 - data[f"v(b{k})"]
    assert cal_post.ring_figures(data, prefix="", bases=True)["vbc_peak_mv"] == pytest.approx(80, abs=0.5)


def test_vbc_peak_without_bases_fails():
    data = ring()
    del data["v(b3)"]
    with pytest.raises(ValueError):
        cal_post.ring_figures(data, prefix="", bases=True)

@pytest.mark.parametrize("code", [0, 1, 16, 29, 31])
def test_code_found_reads_each_bit_in_place(code):
    assert cal_post.figures(run(code=code))["code"] == code
