import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ring_modes
from loop_gain import loop_gain

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.geomspace(1e9, 300e9, 1601)
# admittances at the break: the return side (a collector's coupling network) and the forward side (a base)
Y_RETURN = 1 / 50
Y_FORWARD = 1 / 200 + 2j * np.pi * FREQ * 150e-15


def resonance(ratio, f_zero, q=3.0):
    """A return ratio whose phase is zero at f_zero, where its magnitude is ratio."""
    return ratio / (1 + 1j * q * (FREQ / f_zero - f_zero / FREQ))


def columns(ratio):
    """The six complex columns of one break, for a loop that a transconductance G closes, T = G / (Y_a + Y_b)."""
    g = ratio * (Y_RETURN + Y_FORWARD)
    total = Y_RETURN + Y_FORWARD - g
    v_forward = Y_RETURN / total
    v_return = v_forward - 1
    i_break = (Y_RETURN - g) / total
    return v_return, v_forward, i_break


def write(path, ratios, step):
    """A modes file as benches/modes.sp writes it, break k and all its quantities turned by k times step."""
    blocks = []
    for k, ratio in enumerate(ratios):
        turn = np.exp(1j * np.radians(k * step))
        for value in columns(ratio):
            value = value * turn
            blocks.append(np.column_stack([FREQ, value.real, value.imag]))
    np.savetxt(path, np.hstack(blocks))
    return path


def figures(tmp_path, ratios, step):
    freq, breaks = ring_modes.read(write(tmp_path / "modes.txt", ratios, step), step)
    return ring_modes.rotation_figures(freq, [loop_gain(*b) for b in breaks])


def test_known_return_ratio_and_frequency(tmp_path):
    result = figures(tmp_path, [resonance(1.24, 32.4e9)] * 3, -120)
    assert result["ratio"] == pytest.approx(1.24, rel=2e-3)
    assert result["ratio_min"] == pytest.approx(1.24, rel=2e-3)
    assert result["freq_ghz"] == pytest.approx(32.4, rel=1e-3)
    assert result["peak"] == pytest.approx(1.24, rel=2e-3)


def test_peak_off_the_zero_phase_frequency(tmp_path):
    # a delay moves zero phase below the resonance, where the magnitude is smaller than at its top
    ratio = resonance(4.0, 41e9) * np.exp(-1j * 2 * np.pi * FREQ * 1.5e-12)
    result = figures(tmp_path, [ratio] * 3, 120)
    index = np.argmin(np.abs(np.angle(ratio[FREQ < 100e9])))
    assert result["freq_ghz"] == pytest.approx(FREQ[index] / 1e9, rel=2e-3)
    assert result["ratio"] == pytest.approx(abs(ratio[index]), rel=5e-3)
    assert result["peak"] == pytest.approx(4.0, rel=2e-3)
    assert result["ratio"] < 0.99 * result["peak"]


def test_injection_phase_is_taken_out(tmp_path):
    # read with the other rotation's step, the breaks' currents are turned wrongly and the ratio must move
    path = write(tmp_path / "modes.txt", [resonance(1.24, 32.4e9)] * 3, -120)
    freq, breaks = ring_modes.read(path, 120)
    gains = [loop_gain(*b) for b in breaks]
    assert abs(ring_modes.rotation_figures(freq, gains[:1])["ratio"] - 1.24) < 1e-3
    assert not np.allclose(gains[1], gains[0], rtol=0.05)


@pytest.mark.parametrize("order", [(2.0, 1.5, 1.2), (1.2, 1.5, 2.0)])
def test_unequal_breaks_in_both_orders(tmp_path, order):
    result = figures(tmp_path, [resonance(ratio, 32.4e9) for ratio in order], -120)
    assert result["ratio"] == pytest.approx(2.0, rel=2e-3)
    assert result["ratio_min"] == pytest.approx(1.2, rel=2e-3)


@pytest.mark.parametrize("order", [(0.6, 1.3), (1.3, 0.6)])
def test_strongest_of_two_crossings_in_both_orders(tmp_path, order):
    # two resonances far apart, each with its own zero phase
    ratio = resonance(order[0], 20e9, q=8) + resonance(order[1], 120e9, q=8)
    result = figures(tmp_path, [ratio] * 3, -120)
    assert result["ratio"] == pytest.approx(max(order), rel=0.02)
    assert result["freq_ghz"] == pytest.approx(20 if order[0] > order[1] else 120, rel=0.02)


def test_no_zero_phase_fails(tmp_path):
    ratio = 0.5 * np.exp(1j * np.pi / 2) * np.ones_like(FREQ)
    with pytest.raises(ValueError):
        figures(tmp_path, [ratio] * 3, -120)


def test_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        ring_modes.read(ROOT / "tests/cases/modes_garbled.txt", -120)
    path = tmp_path / "short.txt"
    path.write_text("1e9 1 2 3\n")
    with pytest.raises(ValueError):
        ring_modes.read(path, -120)
    path.write_text("")
    with pytest.raises(ValueError):
        ring_modes.read(path, -120)
    text = write(tmp_path / "modes.txt", [resonance(1.0, 30e9)] * 3, -120).read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[1], "nan", 1)
    path.write_text("\n".join(text))
    with pytest.raises(ValueError):
        ring_modes.read(path, -120)
    words = text[5].replace("nan", "1").split()
    words[9] = str(float(words[9]) * 1.01)
    text[5] = " ".join(words)
    path.write_text("\n".join(text))
    with pytest.raises(ValueError, match="frequency columns"):
        ring_modes.read(path, -120)


def test_command_fails_on_missing_file(tmp_path):
    script = ROOT / "benches/post/ring_modes.py"
    write(tmp_path / "modes_lag.txt", [resonance(1.0, 30e9)] * 3, -120)
    done = subprocess.run([sys.executable, script, "--folder", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_prints_both_rotations(tmp_path):
    script = ROOT / "benches/post/ring_modes.py"
    write(tmp_path / "modes_lag.txt", [resonance(1.24, 32.4e9)] * 3, -120)
    write(tmp_path / "modes_lead.txt", [resonance(4.3, 40.9e9)] * 3, 120)
    done = subprocess.run([sys.executable, script, "--folder", str(tmp_path)], capture_output=True, text=True,
                          check=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["lag_ratio"]) == pytest.approx(1.24, rel=2e-3)
    assert float(printed["lead_ratio"]) == pytest.approx(4.3, rel=2e-3)
    assert float(printed["lead_freq_ghz"]) == pytest.approx(40.9, rel=1e-3)
