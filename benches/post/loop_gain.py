#!/usr/bin/env python3
"""Loop gain from a double injection at a loop break (Middlebrook's method), from ngspice .ac data."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Rows of `columns` numbers from an ngspice wrdata file, at least two, all finite."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"{path} line {number}: {len(words)} columns, expected {columns}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf in the data")
    return data


def read(path):
    """Frequency, V(return side) and V(forward side) of the voltage run, and the break current of the current run."""
    data = read_table(path, 9)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def loop_gain(v_return, v_forward, i_break):
    """Signal gain once round the loop, positive feedback being +1 at oscillation.

    The voltage source sits between the return side (-) and the forward side (+); the unit current is injected
    at the forward side, so i_break flows into the return side and 1 - i_break into the forward side.
    """
    tv = -v_return / v_forward
    ti = i_break / (1 - i_break)
    return -(tv * ti - 1) / (tv + ti + 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="file stem in $SIGNOFF_DIR, and the prefix of the printed figures")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        freq, v_return, v_forward, i_break = read(Path(args.folder) / f"{args.name}.txt")
    except (OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    gain = loop_gain(v_return, v_forward, i_break)
    worst = int(np.argmax(np.abs(gain)))
    print(f"{args.name}_gain_max = {abs(gain[worst]):.6g}")
    print(f"{args.name}_gain_freq_ghz = {freq[worst] / 1e9:.6g}")
    print(f"{args.name}_gain_phase_deg = {np.degrees(np.angle(gain[worst])):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
