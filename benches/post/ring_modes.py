#!/usr/bin/env python3
"""Return ratios of the two rotating ring modes from the double injection at all three base breaks."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from loop_gain import loop_gain, read_table
from figure_log import print_figures

# injection step from one break to the next, in degrees, as benches/modes.sp drives them
ROTATIONS = {"lag": -120, "lead": 120}
BREAKS = 3
# the peak is sought within this fraction of the zero-phase frequency on either side
NEAR = 0.1


def read(path, step):
    """Frequency, and V(return side), V(forward side) and the break current at each of the three breaks.

    Each break current is referred to its own injection, which lies k times step degrees from the first's, so
    that every break reads as if its unit current had zero phase.
    """
    data = read_table(path, 9 * BREAKS)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies not increasing")
    breaks = []
    for k in range(BREAKS):
        block = data[:, 9 * k:9 * k + 9]
        if not np.allclose(block[:, [0, 3, 6]], freq[:, None], rtol=1e-9):
            raise ValueError(f"{path}: the frequency columns of break {k + 1} disagree")
        current = (block[:, 7] + 1j * block[:, 8]) * np.exp(-1j * np.radians(k * step))
        breaks.append((block[:, 1] + 1j * block[:, 2], block[:, 4] + 1j * block[:, 5], current))
    return freq, breaks


def zero_phase(freq, gain):
    """Each crossing of zero phase on the positive real side, as (frequency, |gain|), interpolated in log f."""
    phase = np.angle(gain)
    crossings = []
    for i in range(len(freq) - 1):
        a, b = phase[i], phase[i + 1]
        if gain[i].real <= 0 or gain[i + 1].real <= 0 or a * b > 0 or a == b:
            continue
        share = a / (a - b)
        logf = np.log(freq[i]) + share * (np.log(freq[i + 1]) - np.log(freq[i]))
        logm = np.log(abs(gain[i])) + share * (np.log(abs(gain[i + 1])) - np.log(abs(gain[i])))
        crossings.append((float(np.exp(logf)), float(np.exp(logm))))
    return crossings


def rotation_figures(freq, gains):
    """Return ratio at zero phase (the strongest crossing), largest and smallest over the breaks, and the peak near it."""
    strongest = []
    for number, gain in enumerate(gains, 1):
        crossings = zero_phase(freq, gain)
        if not crossings:
            raise ValueError(f"break {number}: the phase never crosses zero on the positive side")
        strongest.append(max(crossings, key=lambda crossing: crossing[1]))
    high = max(range(len(gains)), key=lambda k: strongest[k][1])
    low = min(range(len(gains)), key=lambda k: strongest[k][1])
    peak = 0.0
    for (f_zero, _), gain in zip(strongest, gains):
        near = np.abs(freq / f_zero - 1) <= NEAR
        peak = max(peak, float(np.max(np.abs(gain[near]))) if np.any(near) else 0.0)
    return {
        "ratio": strongest[high][1],
        "freq_ghz": strongest[high][0] / 1e9,
        "ratio_min": strongest[low][1],
        "peak": max(peak, strongest[high][1]),
    }


def all_figures(folder):
    result = {}
    for rotation, step in ROTATIONS.items():
        freq, breaks = read(folder / f"modes_{rotation}.txt", step)
        gains = [loop_gain(*columns) for columns in breaks]
        for name, value in rotation_figures(freq, gains).items():
            result[f"{rotation}_{name}"] = value
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return print_figures("ring_modes", lambda: all_figures(Path(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
