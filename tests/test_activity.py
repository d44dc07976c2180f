import math

import numpy as np
import pytest

import activity


def unilateral(g11=1e-3, g22=2e-3, gm=40e-3, theta_deg=30.0):
    y = np.zeros((2, 2), dtype=complex)
    y[0, 0], y[1, 1] = g11 + 0.5e-3j, g22 + 1e-3j
    y[1, 0] = gm * np.exp(-1j * math.radians(theta_deg))
    return y


def test_mason_u_known_answer():
    assert activity.mason_u(unilateral()) == pytest.approx(40e-3 ** 2 / (4 * 1e-3 * 2e-3), rel=1e-12)


def test_mason_u_ignores_lossless_embedding():
    y = unilateral()
    shunt = y + np.array([[3e-3j, 0], [0, -2e-3j]])
    assert activity.mason_u(shunt) == pytest.approx(activity.mason_u(y), rel=1e-12)


def test_optimum_gain_and_phase_sign():
    a_opt, phi_opt = activity.optimum(unilateral(theta_deg=30.0))
    assert a_opt == pytest.approx(math.sqrt(1e-3 / 2e-3))
    assert math.degrees(phi_opt) == pytest.approx(150.0)
    _, phi_lead = activity.optimum(unilateral(theta_deg=-30.0))
    assert math.degrees(phi_lead) == pytest.approx(-150.0)


def test_optimum_refuses_negative_conductance():
    y = unilateral()
    y[1, 1] = -1e-3
    with pytest.raises(ValueError):
        activity.optimum(y)


def test_ring_gm_known_answer_both_modes():
    y = unilateral(theta_deg=30.0)
    for k in (1, 2):
        expected = -(1e-3 + 2e-3) - 40e-3 * math.cos(math.radians(30.0) + 2 * math.pi * k / 3)
        assert activity.ring_gm(y, 3, k) == pytest.approx(expected)
    assert activity.ring_gm_best(y) == pytest.approx(max(activity.ring_gm(y, 3, 1), activity.ring_gm(y, 3, 2)))
    assert activity.ring_gm_best(unilateral(theta_deg=-30.0)) == pytest.approx(activity.ring_gm_best(y))


def test_fmax_on_known_slope():
    freq = np.logspace(9, 12, 61)
    assert activity.fmax(freq, (300e9 / freq) ** 2) == pytest.approx(300e9, rel=1e-3)
    assert activity.fmax(freq[:40], (3e12 / freq[:40]) ** 2) == pytest.approx(3e12, rel=1e-3)


def test_series_base_impedance():
    y = unilateral()
    assert np.allclose(activity.with_series_base(y, 0.0), y)
    z = np.linalg.inv(y)
    z[0, 0] += 10 + 5j
    assert np.allclose(activity.with_series_base(y, 10 + 5j), np.linalg.inv(z))


def wrdata(freq, first, second):
    return "\n".join(f"{f:.6e} {a.real:.9e} {a.imag:.9e} {f:.6e} {b.real:.9e} {b.imag:.9e}"
                     for f, a, b in zip(freq, first, second))


def test_y_from_runs_signs():
    freq = np.array([1e9, 2e9, 4e9])
    y = unilateral()
    port1 = wrdata(freq, [-y[0, 0]] * 3, [-y[1, 0]] * 3)
    port2 = wrdata(freq, [-y[0, 1]] * 3, [-y[1, 1]] * 3)
    got_freq, got = activity.y_from_runs(port1, port2)
    assert np.allclose(got_freq, freq)
    assert np.allclose(got[1], y, rtol=1e-6)


@pytest.mark.parametrize("text", ["", "1e9 1 2\n2e9 1 2", "1e9 1 2 1e9 3 x\n2e9 1 2 2e9 3 4"])
def test_garbled_wrdata_fails(text):
    with pytest.raises(ValueError):
        activity.read_wrdata(text)


def test_runs_on_other_frequencies_fail():
    a = wrdata([1e9, 2e9], [1, 1], [1, 1])
    b = wrdata([1e9, 3e9], [1, 1], [1, 1])
    with pytest.raises(ValueError):
        activity.y_from_runs(a, b)


def test_missing_netlist_instance_fails(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text("xother a b c l=1p\n")
    with pytest.raises(ValueError):
        activity.instance_parameters(path, "xlb1")


def test_stage_is_active_at_f0(tmp_path):
    freq, y = activity.simulate(tmp_path)
    figures = activity.analyse(freq, y, activity.design_values())
    assert figures["u_db"] > 10
    assert 150 < figures["fmax_ghz"] < 600
    assert figures["gm_lb_ms"] > figures["gm_no_lb_ms"] > 0
    assert figures["q_min"] < 15
