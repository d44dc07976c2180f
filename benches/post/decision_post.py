#!/usr/bin/env python3
"""Core swing and detector input at the strobe of a static-code decision phase, and again at the run's end."""
import argparse
import sys

import numpy as np

import rawfile
import spectrum
from cal_post import time_mean, vector
from figure_log import bench_file, print_figures

STROBE = 21.5e-9
PHASE_START = 19e-9
TOLERANCE = 0.5e-3
SWING_WINDOW = 1e-9
# DET - REP is averaged over the last 0.1 ns before each time, about four ring periods, to take out the hold ripple
HOLD_WINDOW = 0.1e-9


def swing(data, end, window=SWING_WINDOW):
    """Mean fundamental amplitude of C1..C3 over the window that ends at `end`."""
    time = vector(data, "time")
    if not time[0] <= end - window or end > time[-1] * (1 + 1e-9):
        raise ValueError(f"swing window ending at {end:.4g} s lies outside the run")
    inside = (time >= end - window) & (time <= end)
    collectors = [vector(data, f"v(c{k})")[inside] for k in (1, 2, 3)]
    f0 = spectrum.fundamental(time[inside], collectors[0] - collectors[1])
    phasors = spectrum.harmonics(time[inside], collectors, f0, orders=(1,))
    return float(np.mean([abs(p[1]) for p in phasors])), f0


def detector_input(data, end, window=HOLD_WINDOW):
    time = vector(data, "time")
    difference = vector(data, "v(det)") - vector(data, "v(rep)")
    return time_mean(time, difference, end - window, min(end, time[-1]))


def recovery(data, start=PHASE_START, tolerance=TOLERANCE, step=10e-12):
    """Time from `start` after which DET - REP, averaged as at the strobe, stays within `tolerance` of its last value."""
    time = vector(data, "time")
    if not time[0] <= start < time[-1] - HOLD_WINDOW:
        raise ValueError(f"phase start {start:.4g} s lies outside the run")
    final = detector_input(data, time[-1])
    ends = np.arange(start + HOLD_WINDOW, time[-1], step)
    outside = [end for end in ends if abs(detector_input(data, end) - final) > tolerance]
    return (outside[-1] + step - start) if outside else 0.0


def figures(data, strobe=STROBE):
    time = vector(data, "time")
    result = {}
    for name, end in (("strobe", strobe), ("late", time[-1])):
        amplitude, f0 = swing(data, end)
        vd = time_mean(time, vector(data, "v(vd)"), end - HOLD_WINDOW, min(end, time[-1]))
        vr = time_mean(time, vector(data, "v(vr)"), end - HOLD_WINDOW, min(end, time[-1]))
        result[f"swing_{name}_mv"] = amplitude * 1e3
        result[f"det_rep_{name}_mv"] = detector_input(data, end) * 1e3
        result[f"vd_{name}_mv"] = vd * 1e3
        result[f"vt_{name}_mv"] = (vr - vd) * 1e3
        result[f"f0_{name}_ghz"] = f0 / 1e9
    result["recovery_ns"] = recovery(data) * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: decision.raw in $SIGNOFF_DIR)")
    parser.add_argument("--strobe", type=float, default=STROBE, help="strobe time in s")
    args = parser.parse_args(argv)
    path = bench_file(args.raw, "decision.raw")
    return print_figures("decision_post", lambda: figures(rawfile.read(path), args.strobe))


if __name__ == "__main__":
    sys.exit(main())
