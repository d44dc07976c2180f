import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import decision_post

F0 = 41.6e9
STOP = 24.5e-9


def run(amplitudes=(0.40, 0.40, 0.40), late=None, det_rep=(-12e-3, 3e-3), vd=0.79, vr=1.195):
    time = np.unique(np.concatenate([np.linspace(0, STOP, 30001), np.linspace(19e-9, STOP, 60001)]))
    late = amplitudes if late is None else late
    data = {"time": time}
    for k in range(3):
        amplitude = np.where(time < 22e-9, amplitudes[k], late[k])
        theta = 2 * math.pi * F0 * time - 2 * math.pi * k / 3
        data[f"v(c{k + 1})"] = 1.2 + amplitude * np.sin(theta) + 0.03 * np.sin(3 * theta - 0.2)
    data["v(rep)"] = np.full_like(time, 0.36)
    data["v(det)"] = 0.36 + np.where(time < 22e-9, det_rep[0], det_rep[1])
    data["v(vd)"] = np.full_like(time, vd)
    data["v(vr)"] = np.full_like(time, vr)
    return data


def test_known_levels():
    result = decision_post.figures(run(late=(0.42, 0.42, 0.42)))
    assert result["swing_strobe_mv"] == pytest.approx(400.0, abs=0.5)
    assert result["swing_late_mv"] == pytest.approx(420.0, abs=0.5)
    assert result["det_rep_strobe_mv"] == pytest.approx(-12.0, abs=0.01)
    assert result["det_rep_late_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["vt_strobe_mv"] == pytest.approx(405.0, abs=0.01)
    assert result["f0_late_ghz"] == pytest.approx(F0 / 1e9, rel=1e-3)


def test_swing_is_the_mean_of_unequal_stages():
    for order in ((0.42, 0.40, 0.38), (0.38, 0.40, 0.42)):
        result = decision_post.figures(run(amplitudes=order))
        assert result["swing_strobe_mv"] == pytest.approx(400.0, abs=0.5)


def test_sign_of_the_detector_input():
    result = decision_post.figures(run(det_rep=(5e-3, -7e-3)))
    assert result["det_rep_strobe_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["det_rep_late_mv"] == pytest.approx(-7.0, abs=0.01)


def test_missing_node_fails():
    data = run()
    del data["v(vd)"]
    with pytest.raises(ValueError):
        decision_post.figures(data)


def test_strobe_outside_the_run_fails():
    with pytest.raises(ValueError):
        decision_post.figures(run(), strobe=30e-9)


def test_garbled_raw_fails():
    path = Path(__file__).parent / "cases" / "decision_garbled_raw.txt"
    script = Path(decision_post.__file__)
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "decision_post" in result.stderr


def test_recovery_of_an_exponential():
    data = run(det_rep=(0.0, 0.0))
    time = data["time"]
    # 20 mV below its end value at the phase start, tau 0.4 ns: within 0.5 mV after 0.4 ln 40 = 1.48 ns
    approach = np.where(time < 19e-9, -20e-3, -20e-3 * np.exp(-(time - 19e-9) / 0.4e-9))
    data["v(det)"] = data["v(rep)"] + approach
    assert decision_post.recovery(data) * 1e9 == pytest.approx(1.48 + 0.05, abs=0.03)
    data["v(det)"] = data["v(rep)"] - approach
    assert decision_post.recovery(data) * 1e9 == pytest.approx(1.48 + 0.05, abs=0.03)
