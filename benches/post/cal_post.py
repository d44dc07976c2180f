#!/usr/bin/env python3
"""Figures of the calibration run: output spectrum, core swing against target, search cycles and supply power."""
import argparse
import sys

import numpy as np

import rawfile
import spectrum
from figure_log import bench_file, print_figures

# 1 ns holds 42 ring periods; on the ring at tt a 1 ns and a 2 ns window of the same run gave the same f3 within
# 0.001 GHz and P3 within 0.02 dB, and the fine phase of each deck that must cover it is 40 % shorter
WINDOW = 1e-9
LOAD = 50.0
# the DAC's settling from the last code step to the window, seven of its time constants at ss_hot
SETTLING = 3e-9
# nominal swing target 2 VREF / 3 at VREF = 0.600 V, so errors of the on-chip target show in the figure
TARGET = 0.400
NODES = {
    "output": "v(load)",
    "target": ("v(xdut.vr)", "v(xdut.vd)"),
    "detector": ("v(xdut.det)", "v(xdut.rep)"),
    "buffer": tuple(f"i(@q.xdut.xbuf.xq{unit}.qnpn13g2[ic])" for unit in "abcde"),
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


def falling_crossings(time, signal, level):
    return spectrum.rising_crossings(time, -np.asarray(signal, float), -level)


def strobe_levels(time, clock, det, rep, high, start, stop, ahead=20e-12):
    """DET - REP just before each falling clock edge between start and stop: the comparator's input at each decision."""
    strobes = falling_crossings(time, clock, high / 2)
    strobes = strobes[(strobes > start) & (strobes < stop)]
    return np.interp(strobes - ahead, time, np.asarray(det, float) - np.asarray(rep, float))


def time_mean(time, values, start, stop):
    """Mean of a nonuniformly sampled signal over [start, stop], weighted by time."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"averaging window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, values), values[inside], np.interp([stop], time, values)])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_power(data, start, stop):
    """Power from VCC and VDDD, time-weighted over [start, stop]."""
    time = vector(data, "time")
    power = sum(-vector(data, amps) * vector(data, volts) for volts, amps in NODES["supplies"])
    return time_mean(time, power, start, stop)


def vbc_peak(data, inside, prefix):
    """Largest base-collector voltage of any of the three stages inside the window."""
    return max(float(np.max(vector(data, f"v({prefix}b{k})")[inside] - vector(data, f"v({prefix}c{k})")[inside]))
               for k in (1, 2, 3))


def ring_figures(data, window=WINDOW, prefix="xdut.", end=None, bases=False):
    """Output spectrum, core swing and supply power over the window that ends at `end` (default: the run's end).

    With bases, also the peak of V_BC, which needs the three bases saved.
    """
    time = vector(data, "time")
    end = time[-1] if end is None else end
    inside = (time >= end - window) & (time <= end)
    t = time[inside]

    collectors = [vector(data, f"v({prefix}c{k})")[inside] for k in (1, 2, 3)]
    output = vector(data, NODES["output"])[inside]
    f0 = spectrum.fundamental(t, collectors[0] - collectors[1])
    phasors = spectrum.harmonics(t, collectors + [output], f0)
    p1 = spectrum.dbm(phasors[3][1], LOAD)
    p3 = spectrum.dbm(phasors[3][3], LOAD)

    power = supply_power(data, end - window, end)

    result = {
        "f3_ghz": 3 * f0 / 1e9,
        "p3_dbm": p3,
        "p1_dbm": p1,
        "h1_rejection_db": p3 - p1,
        "swing_mv": float(np.mean([abs(p[1]) for p in phasors[:3]])) * 1e3,
        "power_mw": power * 1e3,
        "tail_vds_mv": float(np.mean(vector(data, f"v({prefix}t)")[inside])) * 1e3,
    }
    if bases:
        result["vbc_peak_mv"] = vbc_peak(data, inside, prefix) * 1e3
    return result


def figures(data, window=WINDOW, start=NODES["enable"]):
    """Figures of a search that starts when `start` rises: EN, or the logic's reset release after a power-up."""
    time = vector(data, "time")
    high = float(np.max(vector(data, NODES["supplies"][1][0])))
    clock = vector(data, NODES["clock"])

    # the window ends 0.1 ns before the last clock edge, whose events the deck crosses at coarse settings
    rising = spectrum.rising_crossings(time, clock, high / 2)
    if len(rising) < 2:
        raise ValueError("fewer than two rising clock edges")
    edges = np.sort(np.concatenate([rising, falling_crossings(time, clock, high / 2)]))
    end = edges[-1] - 0.1e-9
    result = ring_figures(data, window, end=end)
    inside = (time >= end - window) & (time <= end)
    vr, vd = (vector(data, name)[inside] for name in NODES["target"])
    on_chip_target = float(np.mean(vr - vd))
    swing = result["swing_mv"] / 1e3

    release = vector(data, start)
    cycles, done_time = search_cycles(time, clock, release, vector(data, NODES["done"]), high)
    if done_time is not None and done_time > end - window - SETTLING:
        raise ValueError(f"done rose at {done_time * 1e9:.3f} ns, less than {SETTLING * 1e9:.1f} ns "
                         "before the measurement window")
    bits = [vector(data, name)[-1] > high / 2 for name in NODES["code"]]

    # the search runs from the second rising edge after enable to done
    search_start = rising[rising > spectrum.rising_crossings(time, release, high / 2)[0]]
    if len(search_start) < 2:
        raise ValueError("fewer than two clock edges after enable")
    levels = strobe_levels(time, clock, *(vector(data, name) for name in NODES["detector"]), high,
                           search_start[1], done_time if done_time is not None else time[-1])
    for number, level in enumerate(levels, 1):
        result[f"decision{number}_mv"] = level * 1e3

    # power over the whole clock cycle that ends with the window, so every edge's charge counts once; it holds
    # the last code step, so it reads high by at most one LSB of tail current for half a cycle
    period = rising[-1] - rising[-2]
    result["power_mw"] = supply_power(data, end - period, end) * 1e3
    buffer = sum(vector(data, name)[inside] for name in NODES["buffer"])
    result.update({
        "vr_vd_mv": on_chip_target * 1e3,
        "buffer_ma": time_mean(time[inside], buffer, time[inside][0], time[inside][-1]) * 1e3,
        "swing_error_pct": abs(swing - TARGET) / TARGET * 100,
        "swing_signed_pct": (swing - TARGET) / TARGET * 100,
        "cal_cycles": cycles,
        "done_seen": int(done_time is not None),
        "code": int("".join("1" if bit else "0" for bit in bits), 2),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: cal.raw in $SIGNOFF_DIR)")
    parser.add_argument("--ring", action="store_true", help="a run at a fixed code: ring figures only")
    parser.add_argument("--start", default=NODES["enable"],
                        help="the vector whose rise starts the search (default: %(default)s)")
    args = parser.parse_args(argv)
    path = bench_file(args.raw, "ring.raw" if args.ring else "cal.raw")
    if args.ring:
        return print_figures("cal_post", lambda: ring_figures(rawfile.read(path), prefix="", bases=True))
    return print_figures("cal_post", lambda: figures(rawfile.read(path), start=args.start))


if __name__ == "__main__":
    sys.exit(main())
