#!/usr/bin/env python3
"""Harmonics of the output into 50 ohm from a cal or ring run's raw file, as a small PNG."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "post"))

import cal_post  # noqa: E402
import rawfile  # noqa: E402
import spectrum  # noqa: E402

ORDERS = tuple(range(1, 9))


def window_end(data):
    """The cal run's window ends 0.1 ns before its last rising clock edge; a ring run's at its end."""
    time = data["time"]
    if "v(clk)" not in data:
        return time[-1], ""
    high = float(np.max(cal_post.vector(data, "v(vddd)")))
    rising = spectrum.rising_crossings(time, data["v(clk)"], high / 2)
    if not len(rising):
        raise ValueError("the clock never rose")
    return rising[-1] - 0.1e-9, "xdut."


def harmonic_power(data, window=cal_post.WINDOW):
    """Frequency (Hz) and power into 50 ohm (dBm) of each harmonic order of v(load), over the 1 ns window."""
    end, prefix = window_end(data)
    time = cal_post.vector(data, "time")
    inside = (time >= end - window) & (time <= end)
    t = time[inside]
    c1 = cal_post.vector(data, f"v({prefix}c1)")[inside]
    c2 = cal_post.vector(data, f"v({prefix}c2)")[inside]
    f0 = spectrum.fundamental(t, c1 - c2)
    phasors = spectrum.harmonics(t, [cal_post.vector(data, "v(load)")[inside]], f0, orders=ORDERS)[0]
    return f0, [(order * f0, spectrum.dbm(phasors[order], cal_post.LOAD)) for order in ORDERS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/datasheet/spectrum.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        f0, lines = harmonic_power(rawfile.read(args.raw))
    except (OSError, ValueError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 3))
    floor = -120
    for freq, power in lines:
        shown = max(power, floor)
        axis.plot([freq / 1e9] * 2, [floor, shown], color="tab:blue")
        axis.plot(freq / 1e9, shown, "o", color="tab:blue", markersize=4)
        axis.annotate(f"{power:.1f}", (freq / 1e9, shown), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=7)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.grid(True, alpha=0.3)
    axis.set_title(args.title or f"harmonics of f0 = {f0 / 1e9:.2f} GHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    for freq, power in lines:
        print(f"{freq / 1e9:.2f} GHz  {power:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
