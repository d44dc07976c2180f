#!/usr/bin/env python3
"""Swing, P3 and f3 against code from the ring sweep, as a small PNG for the documents."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "post"))

import sweep_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--out", default="doc/sweep.png")
    args = parser.parse_args(argv)
    try:
        rows = sweep_table.collect(args.folder)
    except (OSError, ValueError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner in sweep_table.CORNERS:
        points = sorted((code, values) for name, code, values in rows if name == corner)
        if not points:
            continue
        codes = [code for code, _ in points]
        for axis, key in zip(axes, ("swing_mv", "p3_dbm", "f3_ghz")):
            axis.plot(codes, [values[key] for _, values in points], marker="o", label=corner)
    for axis, label in zip(axes, ("core swing (mV)", "P3 into 50 ohm (dBm)", "f3 (GHz)")):
        axis.set_xlabel("DAC code")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].axhline(400, color="grey", linestyle="--", linewidth=1)
    axes[1].axhline(-20, color="grey", linestyle="--", linewidth=1)
    for limit in (118, 134):
        axes[2].axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes[2].legend(fontsize=7)
    figure.suptitle("ring bench at fixed codes, schematic (make sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
