#!/usr/bin/env python3
"""DAC code and core swing at each decision of the search in a cal run, from its raw file, as a small PNG."""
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

# the swing is read over 1 ns that ends 20 ps before each strobe, inside the deck's decision phase
AHEAD = 20e-12


def per_cycle(data, window=cal_post.WINDOW):
    """(strobe time, code, core swing in mV) at each comparator decision of the search.

    The search runs from the second rising clock edge after enable to the edge that raises DONE. The deck runs
    at coarse settings outside its decision phases, where Gear damps the ring, so no other strobe is read.
    """
    time = cal_post.vector(data, "time")
    high = float(np.max(cal_post.vector(data, "v(vddd)")))
    enable = spectrum.rising_crossings(time, cal_post.vector(data, cal_post.NODES["enable"]), high / 2)
    if not len(enable):
        raise ValueError("enable never rose")
    clock = cal_post.vector(data, cal_post.NODES["clock"])
    rising = spectrum.rising_crossings(time, clock, high / 2)
    rising = rising[rising > enable[0]]
    if len(rising) < 2:
        raise ValueError("fewer than two clock edges after enable")
    done = spectrum.rising_crossings(time, cal_post.vector(data, cal_post.NODES["done"]), high / 2)
    done = done[done > enable[0]]
    stop = done[0] if len(done) else time[-1]
    strobes = cal_post.falling_crossings(time, clock, high / 2)
    strobes = strobes[(strobes > rising[1]) & (strobes < stop)]
    if not len(strobes):
        raise ValueError("no comparator strobe in the search")
    bits = [cal_post.vector(data, name) for name in cal_post.NODES["code"]]
    rows = []
    for strobe in strobes:
        at = strobe - AHEAD
        code = 0
        for bit in bits:
            code = 2 * code + int(np.interp(at, time, bit) > high / 2)
        swing = cal_post.ring_figures(data, window, prefix="xdut.", end=at)["swing_mv"]
        rows.append((float(strobe), code, swing))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/datasheet/cal_search.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        data = rawfile.read(args.raw)
        rows = per_cycle(data)
        final = cal_post.figures(data)
    except (OSError, ValueError) as error:
        print(f"plot_cal_search: {error}", file=sys.stderr)
        return 1

    cycles = list(range(1, len(rows) + 1)) + [len(rows) + 1]
    codes = [code for _, code, _ in rows] + [final["code"]]
    swings = [swing for _, _, swing in rows] + [final["swing_mv"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(cycles, codes, where="mid", marker="o")
    top.set_ylabel("DAC code")
    top.set_ylim(-1, 32)
    bottom.plot(cycles, swings, marker="o")
    bottom.axhline(cal_post.TARGET * 1e3, color="grey", linestyle="--", linewidth=1)
    bottom.set_ylabel("core swing (mV)")
    bottom.set_xlabel("decision of the search (last point: after DONE)")
    bottom.set_xticks(cycles)
    bottom.set_xticklabels([str(cycle) for cycle in cycles[:-1]] + ["end"])
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(args.title or "calibration search", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    for strobe, code, swing in rows:
        print(f"{strobe * 1e9:7.2f} ns  code {code:2d}  swing {swing:.1f} mV")
    print(f"    end  code {final['code']:2d}  swing {final['swing_mv']:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
