import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import phase_noise

CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(30e9, 55e9, 401)
LOOP = 41e9
Q = 6.0
NOISE = 9e-18
TANK = 35.0


def write_ratio(path, ratio):
    # equal voltage and current ratios t give a return ratio T = -(t - 1) / 2, so t = 1 - 2 T
    t = 1 - 2 * ratio
    v_forward = np.ones_like(ratio)
    v_return = -t * v_forward
    i_break = t / (1 + t)
    columns = []
    for values in (v_return, v_forward, i_break):
        columns += [FREQ, values.real, values.imag]
    np.savetxt(path, np.column_stack(columns))


def synthetic(folder, q=Q):
    # the magnitude peaks at the loop frequency, so a second turn of the phase through zero reads lower
    ring = 4.0 / (1 + ((FREQ - LOOP) / 5e9) ** 2) * np.exp(-1j * 2 * q * (FREQ - LOOP) / LOOP)
    counter = np.full_like(ring, -0.5)
    write_ratio(folder / "phase_noise_ring.txt", ring)
    write_ratio(folder / "phase_noise_counter.txt", counter)
    closed = TANK / (1 - ring)
    np.savetxt(folder / "phase_noise_collector.txt", np.column_stack([FREQ, closed.real, closed.imag]))
    weight = 1 / np.abs(1 - ring) ** 2 + 1 / np.abs(1 - counter) ** 2
    np.savetxt(folder / "phase_noise_density.txt", np.column_stack([FREQ, np.sqrt(NOISE * weight)]))


def test_known_leeson():
    assert phase_noise.leeson(1e-17, 0.4, 42e9, 6, 1e6) == pytest.approx(-95.93, abs=0.02)
    assert phase_noise.leeson(1e-17, 0.4, 42e9, 6, 10e6) == pytest.approx(-115.93, abs=0.02)
    assert phase_noise.leeson(1e-17, 0.4, 42e9, 12, 1e6) == pytest.approx(-95.93 - 6.02, abs=0.02)


def test_small_signal_recovers_q_noise_and_tank(tmp_path):
    synthetic(tmp_path)
    figures = phase_noise.small_signal(tmp_path)
    assert figures["loop_ghz"] == pytest.approx(LOOP / 1e9, rel=1e-4)
    assert figures["q"] == pytest.approx(Q, rel=0.01)
    assert figures["loop_gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["open_noise_nv"] == pytest.approx(math.sqrt(NOISE) * 1e9, rel=0.01)
    assert figures["tank_ohm"] == pytest.approx(TANK, rel=0.01)
    assert figures["noise_current_pa"] == pytest.approx(math.sqrt(NOISE) / TANK * 1e12, rel=0.01)


def test_twice_the_q_reads_twice(tmp_path):
    synthetic(tmp_path, q=2 * Q)
    assert phase_noise.small_signal(tmp_path)["q"] == pytest.approx(2 * Q, rel=0.01)


def test_record_from_post_logs(tmp_path):
    for bench, text in (("phase_noise", "loop_ghz = 41\nloop_gain = 4\nq = 6\nopen_noise_nv = 3.16228\n"
                                        "tank_ohm = 35\nnoise_current_pa = 90.35\n"),
                        ("ring", "f3_ghz = 126\nswing_mv = 400\np3_dbm = -5\n")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    out = tmp_path / "phase_noise.csv"
    assert phase_noise.main([str(tmp_path), "--out", str(out)]) == 0
    rows = dict(line.split(",")[:2] for line in out.read_text().splitlines()[2:])
    assert float(rows["carrier_ghz"]) == pytest.approx(42.0)
    assert float(rows["l_1mhz_fundamental_dbc"]) == pytest.approx(-95.93, abs=0.02)
    assert float(rows["l_1mhz_output_dbc"]) == pytest.approx(-95.93 + 9.54, abs=0.02)
    assert float(rows["l_10mhz_output_dbc"]) == pytest.approx(-115.93 + 9.54, abs=0.02)


def test_missing_ring_run_fails(tmp_path):
    folder = tmp_path / "spec" / "phase_noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("loop_ghz = 41\nloop_gain = 4\nq = 6\nopen_noise_nv = 3\ntank_ohm = 35\n"
                                     "noise_current_pa = 90\n")
    assert phase_noise.main([str(tmp_path)]) == 1


def test_garbled_density_fails(tmp_path):
    synthetic(tmp_path)
    shutil.copy(CASES / "phase_noise_density_garbled.txt", tmp_path / "phase_noise_density.txt")
    with pytest.raises(ValueError, match="line 3"):
        phase_noise.small_signal(tmp_path)


def test_missing_file_fails(tmp_path):
    synthetic(tmp_path)
    (tmp_path / "phase_noise_counter.txt").unlink()
    with pytest.raises(OSError):
        phase_noise.small_signal(tmp_path)


def test_no_zero_phase_fails(tmp_path):
    synthetic(tmp_path)
    write_ratio(tmp_path / "phase_noise_ring.txt", np.full(len(FREQ), 2.0 * np.exp(1j * 0.5)))
    with pytest.raises(ValueError, match="zero phase"):
        phase_noise.small_signal(tmp_path)
