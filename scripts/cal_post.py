#!/usr/bin/env python3
"""Figures of the calibration run: output spectrum, core swing against target, search cycles and supply power."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import rawfile
import spectrum

WINDOW = 3e-9
LOAD = 50.0
NODES = {
    "output": "v(load)",
    "target": ("v(xdut.vr)", "v(xdut.vd)"),
    "clock": "v(clk)",
    "enable": "v(en)",
    "done": "v(done)",
    "code": ("v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"),
    "supplies": (("v(vcc)", "i(vcc_src)"), ("v(vddd)", "i(vddd_src)")),
}


def vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise ValueError(f"the run saved no vector {name}") from None


def search_cycles(time, clock, enable, done, high):
    """Clock rising edges from enable to the edge that raised done; past the run's end if done never rose."""
    half = high / 2
    enable_edges = spectrum.rising_crossings(time, enable, half)
    if not len(enable_edges):
        raise ValueError("enable never rose")
    start = enable_edges[0]
    edges = spectrum.rising_crossings(time, clock, half)
    done_edges = spectrum.rising_crossings(time, done, half)
    done_edges = done_edges[done_edges > start]
    if len(done_edges):
        return int(np.sum((edges > start) & (edges <= done_edges[0]))), done_edges[0]
    return int(np.sum(edges > start)) + 1, None


def ring_figures(data, window=WINDOW, prefix="xdut."):
    """Output spectrum, core swing and supply power over the last window of the run."""
    time = vector(data, "time")
    inside = time >= time[-1] - window
    t = time[inside]

    collectors = [vector(data, f"v({prefix}c{k})")[inside] for k in (1, 2, 3)]
    output = vector(data, NODES["output"])[inside]
    f0 = spectrum.fundamental(t, collectors[0] - collectors[1])
    phasors = spectrum.harmonics(t, collectors + [output], f0)
    p1 = spectrum.dbm(phasors[3][1], LOAD)
    p3 = spectrum.dbm(phasors[3][3], LOAD)

    power = 0.0
    for volts, amps in NODES["supplies"]:
        power += float(np.mean(-vector(data, amps)[inside] * vector(data, volts)[inside]))

    return {
        "f3_ghz": 3 * f0 / 1e9,
        "p3_dbm": p3,
        "p1_dbm": p1,
        "h1_rejection_db": p3 - p1,
        "swing_mv": float(np.mean([abs(p[1]) for p in phasors[:3]])) * 1e3,
        "power_mw": power * 1e3,
        "tail_vds_mv": float(np.mean(vector(data, f"v({prefix}t)")[inside])) * 1e3,
    }


def figures(data, window=WINDOW):
    result = ring_figures(data, window)
    time = vector(data, "time")
    inside = time >= time[-1] - window
    vr, vd = (vector(data, name)[inside] for name in NODES["target"])
    target = float(np.mean(vr - vd))
    if target <= 0:
        raise ValueError(f"swing target VR - VD is {target:.4g} V")
    swing = result["swing_mv"] / 1e3

    high = float(np.max(vector(data, NODES["supplies"][1][0])))
    cycles, done_time = search_cycles(time, vector(data, NODES["clock"]), vector(data, NODES["enable"]),
                                      vector(data, NODES["done"]), high)
    if done_time is not None and done_time > time[-1] - window:
        raise ValueError(f"done rose at {done_time * 1e9:.3f} ns, inside the measurement window")
    bits = [vector(data, name)[-1] > high / 2 for name in NODES["code"]]

    result.update({
        "target_mv": target * 1e3,
        "swing_error_pct": abs(swing - target) / target * 100,
        "swing_signed_pct": (swing - target) / target * 100,
        "cal_cycles": cycles,
        "done_seen": int(done_time is not None),
        "code": int("".join("1" if bit else "0" for bit in bits), 2),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: cal.raw in $SIGNOFF_DIR)")
    parser.add_argument("--ring", action="store_true", help="a run at a fixed code: ring figures only")
    args = parser.parse_args(argv)
    name = "ring.raw" if args.ring else "cal.raw"
    path = Path(args.raw) if args.raw else Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        data = rawfile.read(path)
        result = ring_figures(data, prefix="") if args.ring else figures(data)
    except (OSError, ValueError) as error:
        print(f"cal_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
