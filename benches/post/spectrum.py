"""Harmonic phasors of a nonuniformly sampled transient, over a whole number of periods."""
import numpy as np

POINTS_PER_PERIOD = 64


def rising_crossings(time, signal, level):
    """Times where the signal crosses the level going up, linearly interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fundamental(time, signal):
    """Frequency from the mean period between rising crossings of the signal's mean."""
    crossings = rising_crossings(time, signal, np.mean(signal))
    if len(crossings) < 3:
        raise ValueError("fewer than three periods in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def harmonics(time, signals, frequency, orders=(1, 3), start=None):
    """Complex amplitude (peak) of each harmonic order of each signal, over the most whole periods in the window.

    The window starts at `start` (default: the first sample), and the signals are resampled uniformly.
    """
    time = np.asarray(time, float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    start = time[0] if start is None else start
    periods = int(np.floor((time[-1] - start) * frequency + 1e-9))
    if periods < 2:
        raise ValueError("the window holds fewer than two periods")
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    result = []
    for signal in signals:
        samples = np.interp(grid, time, np.asarray(signal, float))
        spectrum = np.fft.rfft(samples) * 2 / count
        result.append({order: spectrum[order * periods] for order in orders})
    return result


def dbm(peak_volts, resistance=50.0):
    power = np.abs(peak_volts) ** 2 / (2 * resistance)
    if power <= 0:
        return -np.inf
    return 10 * np.log10(power / 1e-3)
