#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(clk)", "v(cmp)", "vdiff", "vcm", "supply")
MIN_HOLD_PHASES = 4


class BenchDataError(Exception):
    pass


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchDataError(f"{path} is empty")

    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise BenchDataError(f"{path} has columns {header}, expected {COLUMNS}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchDataError(f"{path} holds a value that is no number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise BenchDataError(f"{path} holds too few rows or ragged rows")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchDataError(f"{path} has a time column that does not rise")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def crossings(time, signal, threshold, rising):
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def decisions(wave, skip):
    """Differential input and common mode at each falling edge, and the CMP level that the next rising edge sees."""
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["supply"]))
    falls = crossings(time, wave["v(clk)"], threshold, rising=False)
    rises = crossings(time, wave["v(clk)"], threshold, rising=True)

    inputs, common, levels = [], [], []
    for fall in falls[skip:]:
        later = rises[rises > fall]
        if later.size == 0:
            break
        sample = np.searchsorted(time, later[0]) - 1
        inputs.append(np.interp(fall, time, wave["vdiff"]))
        common.append(np.interp(fall, time, wave["vcm"]))
        levels.append(wave["v(cmp)"][sample] > threshold)
    return np.array(inputs), np.array(common), np.array(levels, dtype=bool)


def trip_point(inputs, levels):
    """Threshold that misclassifies the fewest decisions, taken as CMP = 1 above it."""
    if inputs.size < 4:
        raise BenchDataError("fewer than four decisions in the window")
    if levels.all() or not levels.any():
        raise BenchDataError("CMP did not change over the window, the trip point lies outside it")

    order = np.argsort(inputs)
    x, d = inputs[order], levels[order]
    # Threshold between x[i-1] and x[i]: ones below plus zeros at or above.
    ones_below = np.concatenate(([0], np.cumsum(d)))
    zeros_above = np.concatenate((np.cumsum((~d)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]

    edges = np.concatenate(([x[0]], 0.5 * (x[:-1] + x[1:]), [x[-1]]))
    if best[0] == 0 or best[-1] == x.size:
        raise BenchDataError("the trip point lies at the edge of the window")
    return float(np.mean(edges[best]))


def common_mode_at(inputs, common, trip):
    """Input common mode at the trip point, interpolated between the decisions either side."""
    order = np.argsort(inputs)
    return float(np.interp(trip, inputs[order], common[order]))


def hold_glitches(wave, skip):
    """CMP changes while CLK is high, over every complete high phase after the first decisions."""
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["supply"]))
    rises = crossings(time, wave["v(clk)"], threshold, rising=True)
    falls = crossings(time, wave["v(clk)"], threshold, rising=False)
    if skip > 0:
        if falls.size < skip:
            raise BenchDataError("the clock stopped before the first counted cycle")
        rises = rises[rises > falls[skip - 1]]
    cmp_edges = np.sort(np.concatenate((
        crossings(time, wave["v(cmp)"], threshold, rising=True),
        crossings(time, wave["v(cmp)"], threshold, rising=False),
    )))

    phases = 0
    count = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        phases += 1
        count += int(np.count_nonzero((cmp_edges > rise) & (cmp_edges < later[0])))
    if phases < MIN_HOLD_PHASES:
        raise BenchDataError(f"only {phases} complete CLK-high phases, at least {MIN_HOLD_PHASES} needed")
    return count


def slowest_decision(wave, skip):
    """Longest time from a CLK falling edge to the CMP change that it causes."""
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["supply"]))
    falls = crossings(time, wave["v(clk)"], threshold, rising=False)
    rises = crossings(time, wave["v(clk)"], threshold, rising=True)
    cmp_edges = np.sort(np.concatenate((
        crossings(time, wave["v(cmp)"], threshold, rising=True),
        crossings(time, wave["v(cmp)"], threshold, rising=False),
    )))

    slowest = 0.0
    for fall in falls[skip:]:
        later = rises[rises > fall]
        if later.size == 0:
            break
        changes = cmp_edges[(cmp_edges > fall) & (cmp_edges < later[0])]
        if changes.size:
            slowest = max(slowest, float(changes[0] - fall))
    return slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip point and hold check of the comparator bench.")
    parser.add_argument("data", nargs="?", help="waveform file (default: comparator.txt in $SIGNOFF_DIR)")
    parser.add_argument("--skip", type=int, default=2, help="clock cycles to drop at the start")
    args = parser.parse_args(argv)

    data = args.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no data file given and SIGNOFF_DIR is not set")
        data = Path(folder) / "comparator.txt"

    try:
        wave = read_waveforms(data)
        inputs, common, levels = decisions(wave, args.skip)
        offset = trip_point(inputs, levels)
        vcm = common_mode_at(inputs, common, offset)
        glitches = hold_glitches(wave, args.skip)
        delay = slowest_decision(wave, args.skip)
    except BenchDataError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    print(f"decisions = {inputs.size}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"vcm_mv = {vcm * 1e3:.2f}")
    print(f"cmp_glitches = {glitches}")
    print(f"decision_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
