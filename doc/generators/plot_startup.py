#!/usr/bin/env python3
"""Core swing envelope from enable, from a startup run's raw file, as a small PNG."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "post"))

import rawfile  # noqa: E402
import startup_post  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/datasheet/startup.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        data = rawfile.read(args.raw)
        time = data["time"]
        collectors = [data[f"v(xdut.c{k})"] for k in (1, 2, 3)]
        enable = data["v(en)"]
        high = float(np.max(enable))
        start, mids, swings = startup_post.rise(time, collectors, enable, high)
        t90, final = startup_post.settling(start, mids, swings)
    except KeyError as error:
        print(f"plot_startup: the run saved no vector {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((mids - start) * 1e9, swings * 1e3, marker=".", markersize=3)
    axis.axhline(0.9 * final * 1e3, color="grey", linestyle="--", linewidth=1)
    axis.axvline(t90 * 1e9, color="tab:red", linestyle=":", linewidth=1)
    axis.annotate(f"90 % at {t90 * 1e9:.2f} ns", (t90 * 1e9, 0.45 * final * 1e3), xytext=(6, 0),
                  textcoords="offset points", fontsize=8, color="tab:red")
    axis.set_xlabel("time from enable (ns)")
    axis.set_ylabel("core swing (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title(args.title or "start-up envelope", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
