#!/usr/bin/env python3
"""Which rotation the ring runs in after it is released from the counter-rotating mode, and how soon it turns."""
import argparse
import sys

import numpy as np

import rawfile
from figure_log import bench_file, print_figures

STEP = 0.25e-12
# the shares are smoothed over this time, about two periods of either mode
SMOOTH = 60e-12
# ends of the analytic signal that the Hilbert transform corrupts
EDGE = 100e-12
# both modes lie inside this band; the second harmonic of either rotates the other way, so it must be left out
BAND = (20e9, 55e9)
SETTLED = 0.9
# the run must reach this far past the release, or a ring that never turns could pass
AFTER = 2.5e-9


def analytic(signal):
    """Analytic signal of the fundamental band alone, from the positive frequencies inside BAND."""
    spectrum = np.fft.fft(signal - np.mean(signal))
    freq = np.fft.fftfreq(len(signal), STEP)
    spectrum[(freq < BAND[0]) | (freq > BAND[1])] = 0
    return 2 * np.fft.ifft(spectrum)


def sequences(time, collectors):
    """Smoothed magnitudes of the wanted (stage 2 leading stage 1) and counter-rotating (lagging) components."""
    grid = np.arange(time[0], time[-1], STEP)
    analytic_signals = [analytic(np.interp(grid, time, c)) for c in collectors]
    turn = np.exp(2j * np.pi / 3)
    first, second, third = analytic_signals
    lead = np.abs(first + second / turn + third / turn ** 2) / 3
    lag = np.abs(first + second * turn + third * turn ** 2) / 3
    width = max(1, int(round(SMOOTH / STEP)))
    kernel = np.ones(width) / width
    lead, lag = np.convolve(lead, kernel, "same"), np.convolve(lag, kernel, "same")
    keep = (grid >= grid[0] + EDGE) & (grid <= grid[-1] - EDGE)
    return grid[keep], lead[keep], lag[keep]


def figures(data, release):
    time = np.asarray(data["time"], float)
    try:
        collectors = [np.asarray(data[f"v(c{k})"], float) for k in (1, 2, 3)]
    except KeyError as error:
        raise ValueError(f"the run saved no vector {error}") from None
    if time[-1] < release + AFTER:
        raise ValueError(f"the run ends {(time[-1] - release) * 1e9:.3g} ns after the release, short of "
                         f"{AFTER * 1e9:.3g} ns")
    start = release - 1e-9
    if time[0] > start:
        raise ValueError("the run starts after the drive")
    inside = time >= start - 2 * EDGE
    grid, lead, lag = sequences(time[inside], [c[inside] for c in collectors])
    share = lead / (lead + lag)

    before = (grid >= release - 0.3e-9) & (grid < release - 0.2e-9)
    after = grid >= release
    unsettled = np.nonzero(after & (share < SETTLED))[0]
    if len(unsettled) and grid[unsettled[-1]] >= grid[after][-1] - STEP:
        turn = (time[-1] - release) * 1e9 + 1
    else:
        turn = (grid[unsettled[-1]] - release) * 1e9 if len(unsettled) else 0.0
    last = grid >= grid[-1] - 0.3e-9
    return {
        "lag_share_driven": float(np.mean(1 - share[before])),
        "turn_ns": float(turn),
        "lead_share_end": float(np.mean(share[last])),
        "swing_end_mv": float(np.mean(lead[last] + lag[last])) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: mode_start.raw in $SIGNOFF_DIR)")
    parser.add_argument("--release", type=float, required=True, help="time the drive ends, in seconds")
    args = parser.parse_args(argv)
    path = bench_file(args.raw, "mode_start.raw")
    return print_figures("mode_start", lambda: figures(rawfile.read(path), args.release))


if __name__ == "__main__":
    sys.exit(main())
