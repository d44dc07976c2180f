"""Large-signal currents of the three stages that share X and one tail.

Each stage is an exponential junction behind a series resistance R (the stage's emitter and base resistance
seen at DC):  i = I_s w exp((v - v_X - R i / w) / (n U_T)),  w being the stage's relative area.
With R = 0 and X free, i_k = I_T w_k exp(v_k/U_T) / sum_j w_j exp(v_j/U_T).
"""
import numpy as np
from scipy import special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STAGES = 3
POINTS = 256
NEWTON_STEPS = 40


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def bessel_ratio(x, order):
    """2 I_n(x) / I_0(x): harmonic n of the summed emitter current over I_T, equal stages, R = 0, X held."""
    return 2 * special.ive(order, x) / special.ive(0, x)


def harmonic(signal, order):
    """Complex peak amplitude of harmonic `order` over one period sampled uniformly on the last axis."""
    return 2 * np.fft.rfft(signal, axis=-1)[..., order] / signal.shape[-1]


class Stage:
    """The exponential junction with ideality n and series resistance R, scaled by the stage area."""

    def __init__(self, slope_v, resistance):
        if slope_v <= 0 or resistance < 0:
            raise ValueError("the stage needs n U_T > 0 and R >= 0")
        self.slope = slope_v            # n U_T
        self.resistance = resistance    # R of a stage of nominal area

    def current(self, drive, weight):
        """Stage current for v - v_X = drive (volts, I_s = 1 A), and its small-signal conductance."""
        if self.resistance == 0:
            current = weight * np.exp(drive / self.slope)
            return current, current / self.slope
        resistance = self.resistance / weight
        omega = special.wrightomega(drive / self.slope + np.log(resistance / self.slope))
        current = self.slope / resistance * omega
        return current, 1 / (resistance + self.slope / np.maximum(current, 1e-300))

    def small_signal(self, tail):
        """g_m of one stage at a third of the tail, the ring's operating point."""
        return 1 / (self.resistance + self.slope / (tail / STAGES))


def base_drives(amplitude, phases=None, points=POINTS):
    """v_k = V_b cos(wt - 2 pi k/3 - phase_k), shape (..., 3, points)."""
    theta = 2 * np.pi * np.arange(points) / points
    phases = np.zeros(STAGES) if phases is None else np.asarray(phases, float)
    lag = 2 * np.pi * np.arange(STAGES) / STAGES + phases
    amplitude = np.asarray(amplitude, float)
    amplitude = amplitude[..., None, None] if amplitude.ndim else amplitude
    return amplitude * np.cos(theta - lag[..., None])


def _weights(weights, shape):
    weights = np.ones(STAGES) if weights is None else np.asarray(weights, float)
    return np.broadcast_to(weights[..., None], shape)


def _ideal_level(stage, drives, weights, tail, axes):
    """v_X of the R = 0 junctions carrying the tail, the start of the Newton steps."""
    exponent = drives / stage.slope + np.log(weights)
    return stage.slope * (special.logsumexp(exponent, axis=axes, keepdims=True)
                          - np.log(tail * (np.prod([exponent.shape[a] for a in axes]) // STAGES)))


def _solve_level(stage, drives, weights, tail, axes):
    """v_X such that the stage currents summed over `axes` (and averaged over the period) meet the tail."""
    level = _ideal_level(stage, drives, weights, tail, axes) - 10 * stage.slope
    count = np.prod([drives.shape[a] for a in axes]) // STAGES
    for _ in range(NEWTON_STEPS):
        current, conductance = stage.current(drives - level, weights)
        error = np.sum(current, axis=axes, keepdims=True) / count - tail
        slope = np.sum(conductance, axis=axes, keepdims=True) / count
        step = error / slope
        level = level + np.clip(step, -5 * stage.slope, 5 * stage.slope)
        if np.all(np.abs(error) < 1e-9 * tail):
            return level
    raise ValueError("the X level did not converge")


def free_currents(stage, amplitude, tail, weights=None, phases=None, points=POINTS):
    """Stage currents over one period with X free and the tail stiff, shape (..., 3, points), and v_X."""
    drives = base_drives(amplitude, phases, points)
    weights = _weights(weights, drives.shape)
    level = _solve_level(stage, drives, weights, tail, axes=(-2,))
    current, _ = stage.current(drives - level, weights)
    return current, level[..., 0, :]


def collector_fundamental(stage, amplitude, tail, points=POINTS):
    """|I_C1| of one stage, equal stages, X free."""
    current, _ = free_currents(stage, amplitude, tail, points=points)
    return float(np.abs(harmonic(current[0], 1)))


def large_signal_ratio(stage, amplitude, tail):
    """G_m1 / g_m: the fundamental transconductance at drive V_b against the small-signal one."""
    if amplitude < 1e-6:
        return 1.0
    return collector_fundamental(stage, amplitude, tail) / amplitude / stage.small_signal(tail)


def short_circuit(stage, amplitude, tail, orders=(1, 3), weights=None, phases=None, points=POINTS):
    """Norton source at X: harmonics of the emitter current summed at X held at AC ground (scaled so that its
    mean is the tail), and the time-averaged conductance of the emitters at X."""
    drives = base_drives(amplitude, phases, points)
    weights = _weights(weights, drives.shape)
    level = _solve_level(stage, drives, weights, tail, axes=(-2, -1))
    current, conductance = stage.current(drives - level, weights)
    total = np.sum(current, axis=-2)
    currents = {order: harmonic(total, order) for order in orders}
    return currents, np.mean(np.sum(conductance, axis=-2), axis=-1)
