import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_gain

DECK = """loop with finite impedances at the break
* forward side b drives a transconductance into the return side a
g1 a 0 b 0 {gm}
ra a 0 {ra}
rb b 0 {rb}
cb b 0 1p
vinj b a dc 0 ac {{vinject}}
iinj 0 b dc 0 ac {{iinject}}
.param vinject=1 iinject=0
.control
ac dec 5 1meg 1g
alterparam vinject=0
alterparam iinject=1
reset
ac dec 5 1meg 1g
wrdata loop.txt ac1.v(a) ac1.v(b) i(vinj)
.endc
.end
"""


def simulate(folder, gm, ra=1e3, rb=3e3):
    (folder / "loop.sp").write_text(DECK.format(gm=gm, ra=ra, rb=rb))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, check=True, capture_output=True)
    return loop_gain.read(folder / "loop.txt")


@pytest.mark.parametrize("gm", [2e-3, -2e-3])
def test_known_loop_gain_and_sign(tmp_path, gm):
    freq, v_return, v_forward, i_break = simulate(tmp_path, gm)
    gain = loop_gain.loop_gain(v_return, v_forward, i_break)
    # g1 pulls gm*v(b) out of a, so the signal comes back as -gm (ra || rb || cb) at the forward side
    parallel = 1 / (1 / 1e3 + 1 / 3e3 + 2j * np.pi * freq * 1e-12)
    assert np.allclose(gain, -gm * parallel, rtol=1e-4)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1e9 1 2 3\n")
    with pytest.raises(ValueError):
        loop_gain.read(path)
    path.write_text("")
    with pytest.raises(ValueError):
        loop_gain.read(path)


def test_command_fails_on_missing_file(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches/post/loop_gain.py"
    done = subprocess.run([sys.executable, script, "inphase", "--folder", str(tmp_path)], capture_output=True)
    assert done.returncode != 0
