#!/usr/bin/env python3
"""Start-up time of the ring: enable to the last time the core swing is below 90 % of its final value."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import rawfile
import spectrum

FINAL_PERIODS = 8


def envelope(time, collectors, start):
    """Half peak-to-peak of each collector over windows of one final period from start, averaged over the three."""
    tail = time >= time[-1] - 1e-9
    period = 1 / spectrum.fundamental(time[tail], collectors[0][tail] - collectors[1][tail])
    count = int((time[-1] - start) / period)
    if count < FINAL_PERIODS + 2:
        raise ValueError(f"only {count} periods of oscillation in the run")
    mids, swings = [], []
    for k in range(count):
        inside = (time >= start + k * period) & (time < start + (k + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise ValueError("fewer than four samples in a period")
        swings.append(np.mean([(np.max(c[inside]) - np.min(c[inside])) / 2 for c in collectors]))
        mids.append(start + (k + 0.5) * period)
    return np.array(mids), np.array(swings)


def rise(time, collectors, enable, high):
    """Enable's rising edge and the swing envelope from it."""
    start = spectrum.rising_crossings(time, enable, high / 2)
    if not len(start):
        raise ValueError("enable never rose")
    return (start[0], *envelope(time, collectors, start[0]))


def t90(time, collectors, enable, high):
    return settling(*rise(time, collectors, enable, high))


def settling(start, mids, swings):
    """Time from enable to 90 % of the final swing, and that final swing."""
    final = float(np.mean(swings[-FINAL_PERIODS:]))
    low = np.nonzero(swings < 0.9 * final)[0]
    if not len(low):
        return 0.0, final
    last = low[-1]
    if last >= len(swings) - FINAL_PERIODS:
        raise ValueError("the swing is still below 90 % of its value at the end of the run")
    return float(mids[last + 1] - start), final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?")
    args = parser.parse_args(argv)
    path = Path(args.raw) if args.raw else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.raw"
    try:
        data = rawfile.read(path)
        collectors = [data[f"v(xdut.c{k})"] for k in (1, 2, 3)]
        enable = data["v(en)"]
        value, final = t90(data["time"], collectors, enable, float(np.max(enable)))
    except KeyError as error:
        print(f"startup_post: the run saved no vector {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"t90_ns = {value * 1e9:.6g}")
    print(f"final_swing_mv = {final * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
