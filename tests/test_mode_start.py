import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import mode_start

ROOT = Path(__file__).resolve().parents[1]
RELEASE = 5e-9


def run(turn_at=5.8e-9, lag_first=True, stop=8.5e-9, amplitude=0.4):
    """Collectors in one rotation until turn_at, then in the other, the change spread over 0.2 ns."""
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate([np.linspace(0, stop, 40001), rng.uniform(0, stop, 3000)]))
    weight = np.clip((time - turn_at) / 0.2e-9 + 0.5, 0, 1)
    first, second = (-1, 1) if lag_first else (1, -1)
    data = {"time": time}
    for k in range(3):
        counter = np.cos(2 * np.pi * 32.4e9 * time + first * 2 * np.pi * k / 3)
        wanted = np.cos(2 * np.pi * 41.0e9 * time + second * 2 * np.pi * k / 3)
        data[f"v(c{k + 1})"] = 1.2 + amplitude * ((1 - weight) * counter + weight * wanted)
    return data


def test_known_turn_time():
    result = mode_start.figures(run(), RELEASE)
    assert result["lag_share_driven"] == pytest.approx(1, abs=0.01)
    assert result["lead_share_end"] == pytest.approx(1, abs=0.01)
    assert result["turn_ns"] == pytest.approx(0.8, abs=0.1)
    assert result["swing_end_mv"] == pytest.approx(400, rel=0.02)


def test_rotation_sign():
    # a ring that turns from the wanted mode into the counter-rotating one must never read as turned
    result = mode_start.figures(run(lag_first=False), RELEASE)
    assert result["lag_share_driven"] == pytest.approx(0, abs=0.01)
    assert result["lead_share_end"] == pytest.approx(0, abs=0.01)
    assert result["turn_ns"] > 3.4


def test_never_turning_fails_the_row():
    result = mode_start.figures(run(turn_at=20e-9), RELEASE)
    assert result["turn_ns"] > 3.4


def test_turn_before_release_reads_zero():
    assert mode_start.figures(run(turn_at=3e-9), RELEASE)["turn_ns"] == 0


def test_short_run_fails():
    with pytest.raises(ValueError):
        mode_start.figures(run(stop=7e-9), RELEASE)


def test_missing_vector_fails():
    data = run()
    del data["v(c3)"]
    with pytest.raises(ValueError):
        mode_start.figures(data, RELEASE)


def test_command_fails_on_missing_file(tmp_path):
    script = ROOT / "benches/post/mode_start.py"
    done = subprocess.run([sys.executable, script, str(tmp_path / "none.raw"), "--release", "5e-9"],
                          capture_output=True)
    assert done.returncode != 0
