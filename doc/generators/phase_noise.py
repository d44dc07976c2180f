#!/usr/bin/env python3
"""Leeson estimate of the ring's phase noise from the small-signal run of benches/phase_noise.sp and a ring run."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "post"))

import loop_gain
from figure_log import read_figures

STAGES = 3
HARMONIC = 3
OFFSETS = (1e6, 10e6)
FILES = {
    "ring": "phase_noise_ring.txt",
    "counter": "phase_noise_counter.txt",
    "collector": "phase_noise_collector.txt",
    "density": "phase_noise_density.txt",
}


def read_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise ValueError(f"{path} line {number}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than three frequency points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf in the data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not increase")
    return data


def return_ratio(path):
    freq, v_return, v_forward, i_break = loop_gain.read(path)
    return freq, loop_gain.loop_gain(v_return, v_forward, i_break)


def zero_phase(freq, ratio):
    """Frequency where the phase of the return ratio falls through zero, at the largest magnitude if several."""
    phase = np.angle(ratio)
    found = []
    for k in range(len(freq) - 1):
        if phase[k] > 0 >= phase[k + 1] and abs(phase[k] - phase[k + 1]) < math.pi:
            at = freq[k] + (freq[k + 1] - freq[k]) * phase[k] / (phase[k] - phase[k + 1])
            found.append((float(np.interp(at, freq, np.abs(ratio))), at))
    if not found:
        raise ValueError("the ring mode's return ratio never falls through zero phase")
    return max(found)[1]


def phase_q(freq, ratio, at):
    """(f / 2) |d phase / d f| at `at`, the Q that sets how fast the loop phase turns near the carrier."""
    slope = np.gradient(np.unwrap(np.angle(ratio)), freq)
    return float(at / 2 * abs(np.interp(at, freq, slope)))


def small_signal(folder):
    """Figures of the phase-noise run: loop frequency, Q, open-loop noise and tank at a collector."""
    folder = Path(folder)
    freq, ring = return_ratio(folder / FILES["ring"])
    counter_freq, counter = return_ratio(folder / FILES["counter"])
    collector = read_columns(folder / FILES["collector"], 3)
    density = read_columns(folder / FILES["density"], 2)
    for name, other in (("counter", counter_freq), ("collector", collector[:, 0]), ("density", density[:, 0])):
        if len(other) != len(freq) or not np.allclose(other, freq, rtol=1e-9):
            raise ValueError(f"{FILES[name]}: frequencies differ from {FILES['ring']}")
    if np.any(density[:, 1] <= 0):
        raise ValueError(f"{FILES['density']}: a noise density is not positive")

    # The closed-ring noise of V(C1) - V(C2) holds both rotating modes, each the open-loop noise of one stage over
    # |1 - T|^2 of its mode, so the open-loop noise follows from the two return ratios.
    weight = 1 / np.abs(1 - ring) ** 2 + 1 / np.abs(1 - counter) ** 2
    open_noise = density[:, 1] ** 2 / weight
    z_open = (collector[:, 1] + 1j * collector[:, 2]) * (1 - ring)

    at = zero_phase(freq, ring)
    noise = float(np.interp(at, freq, open_noise))
    tank = float(np.interp(at, freq, np.abs(z_open)))
    return {
        "loop_ghz": at / 1e9,
        "loop_gain": float(np.interp(at, freq, np.abs(ring))),
        "q": phase_q(freq, ring, at),
        "open_noise_nv": math.sqrt(noise) * 1e9,
        "tank_ohm": tank,
        "noise_current_pa": math.sqrt(noise) / tank * 1e12,
    }


def leeson(noise, swing, carrier, q, offset, stages=STAGES):
    """L(offset) in dBc/Hz of the ring's carrier at one collector.

    noise: open-loop noise voltage density of one stage at its collector (V^2/Hz); swing: carrier amplitude
    (V peak). Each of the stages adds its noise, and one third of their sum falls in the ring mode.
    """
    if min(noise, swing, carrier, q, offset) <= 0:
        raise ValueError("noise, swing, carrier, Q and offset must be positive")
    return 10 * math.log10(noise / (stages * swing ** 2) * (1 + (carrier / (2 * q * offset)) ** 2))


def estimate(figures, ring):
    noise = (figures["open_noise_nv"] * 1e-9) ** 2
    swing = ring["swing_mv"] / 1e3
    carrier = ring["f3_ghz"] / HARMONIC * 1e9
    rows = [
        ("carrier_ghz", carrier / 1e9, "GHz"),
        ("swing_mv", ring["swing_mv"], "mV"),
        ("loop_ghz", figures["loop_ghz"], "GHz"),
        ("loop_gain", figures["loop_gain"], ""),
        ("q", figures["q"], ""),
        ("open_noise_nv", figures["open_noise_nv"], "nV/rtHz"),
        ("tank_ohm", figures["tank_ohm"], "ohm"),
        ("noise_current_pa", figures["noise_current_pa"], "pA/rtHz"),
    ]
    for offset in OFFSETS:
        fundamental = leeson(noise, swing, carrier, figures["q"], offset)
        label = f"{offset / 1e6:g}mhz"
        rows.append((f"l_{label}_fundamental_dbc", fundamental, "dBc/Hz"))
        rows.append((f"l_{label}_output_dbc", fundamental + 20 * math.log10(HARMONIC), "dBc/Hz"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="signoff output folder of the phase_noise and ring benches")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="CSV record of the estimate")
    args = parser.parse_args(argv)
    try:
        if args.folder is None:
            figures = small_signal(os.environ.get("SIGNOFF_DIR", "."))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        spec = Path(args.folder) / "spec"
        figures = read_figures(spec / "phase_noise" / args.corner / "post.log",
                               ("loop_ghz", "loop_gain", "q", "open_noise_nv", "tank_ohm", "noise_current_pa"))
        ring = read_figures(spec / "ring" / args.corner / "post.log", ("swing_mv", "f3_ghz"))
        rows = estimate(figures, ring)
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    lines = [f"# Generated by make phase-noise (doc/generators/phase_noise.py) from {args.folder}, corner {args.corner}. "
             "An estimate from .noise and .ac at the operating point, not a periodic noise analysis.",
             "quantity,value,unit"]
    lines += [f"{name},{value:.6g},{unit}" for name, value, unit in rows]
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
