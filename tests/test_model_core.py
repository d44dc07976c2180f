import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import core, mismatch, oscillator  # noqa: E402


# modified Bessel functions at x = 2, typed in from a table of I_n
I0_2 = 2.2795853
I1_2 = 1.590636855
I3_2 = 0.2127399746
TAIL = 20e-3
THERMAL = 0.025852
IDEAL = core.Stage(THERMAL, 0.0)
DEGENERATED = core.Stage(THERMAL, 5.0)


def test_third_harmonic_against_the_bessel_table():
    currents, _ = core.short_circuit(IDEAL, 2 * THERMAL, TAIL, orders=(3,))
    assert abs(currents[3]) / TAIL == pytest.approx(2 * I3_2 / I0_2, rel=1e-6)
    assert core.bessel_ratio(2.0, 3) == pytest.approx(2 * I3_2 / I0_2, rel=1e-6)


@pytest.mark.parametrize("stage", [IDEAL, DEGENERATED])
def test_matched_stages_give_no_fundamental_at_x(stage):
    currents, _ = core.short_circuit(stage, 0.4, TAIL, orders=(1, 3))
    assert abs(currents[1]) < 1e-9 * TAIL
    assert abs(currents[3]) > 0.1 * TAIL


def test_one_stage_amplitude_error_leaves_its_closed_form_residue():
    epsilon = 0.03
    currents, _ = core.short_circuit(IDEAL, 2 * THERMAL, TAIL, orders=(1,), weights=[1 + epsilon, 1, 1])
    # sum_k w_k exp(2 pi j k / 3) = epsilon, over a mean of (3 + epsilon) I_0
    expected = 2 * I1_2 / I0_2 * epsilon / (3 + epsilon)
    assert abs(currents[1]) / TAIL == pytest.approx(expected, rel=1e-6)


def test_unequal_stages_in_both_orders_give_the_same_rejection():
    forward, _ = core.short_circuit(DEGENERATED, 0.4, TAIL, weights=[1.02, 1.0, 0.98])
    backward, _ = core.short_circuit(DEGENERATED, 0.4, TAIL, weights=[0.98, 1.0, 1.02])
    ratio = [abs(c[1]) / abs(c[3]) for c in (forward, backward)]
    assert ratio[0] > 1e-3
    assert ratio[0] == pytest.approx(ratio[1], rel=1e-9)


def test_the_tail_is_met_at_every_instant_with_x_free():
    currents, _ = core.free_currents(DEGENERATED, 0.45, TAIL)
    assert np.allclose(currents.sum(axis=0), TAIL, rtol=1e-8)


def test_emitter_conductance_of_ideal_junctions_is_the_tail_over_the_thermal_voltage():
    _, conductance = core.short_circuit(IDEAL, 0.3, TAIL)
    assert 1 / conductance == pytest.approx(THERMAL / TAIL, rel=1e-9)


def test_small_drive_keeps_the_small_signal_transconductance():
    assert core.large_signal_ratio(DEGENERATED, 1e-4, TAIL) == pytest.approx(1.0, abs=1e-3)
    assert core.large_signal_ratio(DEGENERATED, 0.4, TAIL) < 0.5


def test_phase_error_of_the_first_stage_reaches_the_later_bases():
    weights, phases = mismatch.stage_errors(np.array([[1.03, 1.0, 1.0]]), phase_per_area=0.5)
    shift = 0.5 * 0.03
    assert phases[0, 0] == 0
    assert phases[0, 1] == pytest.approx(shift - shift / 3)
    assert phases[0, 2] == pytest.approx(shift - 2 * shift / 3)
    assert weights.mean() == pytest.approx(1.0)


def test_rejection_summary_counts_yields():
    values = np.array([10.0, 20.0, 30.0, 40.0])
    summary = mismatch.summary(values)
    assert summary["yield_15db"] == 0.75
    assert summary["yield_25db"] == 0.5
    assert summary["draws"] == 4


def test_junction_fit_recovers_slope_and_resistance():
    current = np.geomspace(1e-5, 5e-3, 200)
    vbe = 0.027 * np.log(current / 1e-16) + 30.0 * current
    slope, resistance = oscillator.fit_junction(vbe, current, 1.2e-3)
    assert slope == pytest.approx(0.027, rel=1e-6)
    assert resistance == pytest.approx(30.0, rel=1e-6)


def test_crossing_picks_the_falling_phase_with_the_larger_gain():
    freq = np.linspace(30e9, 60e9, 301)
    loop = 3 * np.exp(-2j * np.pi * (freq - 40e9) / 20e9) + 0 * freq
    f0, gain = oscillator.crossing(freq, loop)
    assert f0 == pytest.approx(40e9, rel=1e-6)
    assert gain == pytest.approx(3.0)


@pytest.mark.parametrize("gains, expected", [((2.0, 3.0), 40.5e9), ((3.0, 2.0), 30.5e9)])
def test_crossing_takes_the_stronger_of_two_in_either_order(gains, expected):
    freq = np.array([30e9, 31e9, 40e9, 41e9])
    phase = np.array([0.5, -0.5, 0.5, -0.5])
    gain = np.array([gains[0], gains[0], gains[1], gains[1]])
    f0, found = oscillator.crossing(freq, gain * np.exp(1j * phase))
    assert f0 == pytest.approx(expected)
    assert found == pytest.approx(max(gains))


def test_crossing_without_a_zero_phase_fails():
    freq = np.linspace(30e9, 60e9, 31)
    with pytest.raises(ValueError):
        oscillator.crossing(freq, 2j * np.ones_like(freq))


def test_a_ring_that_cannot_start_fails():
    with pytest.raises(ValueError):
        oscillator.base_amplitude(DEGENERATED, TAIL, 0.8)
