import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import startup_post

F0 = 42e9


def ring(growth_at, tau=0.1e-9, stop=4.5e-9, amplitude=0.4, enable_at=0.5e-9, unequal=(1.0, 1.0, 1.0)):
    time = np.linspace(0, stop, 36001)
    envelope = amplitude / (1 + np.exp(-(time - growth_at) / tau))
    collectors = [1.2 + scale * envelope * np.cos(2 * math.pi * F0 * time - 2 * math.pi * k / 3)
                  for k, scale in enumerate(unequal)]
    enable = np.where(time > enable_at, 1.2, 0.0)
    return time, collectors, enable


def test_known_growth():
    # a logistic envelope reaches 90 % at its centre plus tau ln 9
    time, collectors, enable = ring(growth_at=1.5e-9)
    value, final = startup_post.t90(time, collectors, enable, 1.2)
    assert value == pytest.approx(1.5e-9 + 0.1e-9 * math.log(9) - 0.5e-9, abs=15e-12)
    assert final == pytest.approx(0.4, rel=1e-2)


def test_later_growth_reads_later():
    early = startup_post.t90(*ring(growth_at=1.0e-9), 1.2)[0]
    late = startup_post.t90(*ring(growth_at=2.0e-9), 1.2)[0]
    assert late - early == pytest.approx(1.0e-9, abs=30e-12)


def test_unequal_stages_in_both_orders():
    first = startup_post.t90(*ring(growth_at=1.5e-9, unequal=(0.9, 1.0, 1.1)), 1.2)
    second = startup_post.t90(*ring(growth_at=1.5e-9, unequal=(1.1, 1.0, 0.9)), 1.2)
    assert first[0] == pytest.approx(second[0], abs=15e-12)
    assert first[1] == pytest.approx(0.4, rel=1e-2)


def test_no_oscillation_fails():
    time = np.linspace(0, 4.5e-9, 1000)
    flat = [np.full_like(time, 1.2)] * 3
    with pytest.raises(ValueError):
        startup_post.t90(time, flat, np.where(time > 0.5e-9, 1.2, 0.0), 1.2)


def test_still_growing_at_the_end_fails():
    with pytest.raises(ValueError):
        startup_post.t90(*ring(growth_at=4.3e-9), 1.2)


def test_command_fails_on_missing_file(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches/post/startup_post.py"
    done = subprocess.run([sys.executable, script, str(tmp_path / "none.raw")], capture_output=True, text=True)
    assert done.returncode != 0
