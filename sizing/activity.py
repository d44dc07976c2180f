#!/usr/bin/env python3
"""Activity condition of the ring stage: Y-parameters from ngspice .ac, Mason's U, A_opt, phi_opt and G_m."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
F0 = 42e9
STAGES = 3


# DEVICE FIGURES

def mason_u(y):
    """Mason's unilateral gain, eq. (1) of the activity-condition paper, for Y of shape (..., 2, 2)."""
    y = np.asarray(y, dtype=complex)
    g = y.real
    denominator = 4 * (g[..., 0, 0] * g[..., 1, 1] - g[..., 0, 1] * g[..., 1, 0])
    return np.abs(y[..., 1, 0] - y[..., 0, 1]) ** 2 / denominator


def optimum(y):
    """A_opt and phi_opt (radians, in (-pi, pi]) of eqs. (7) and (8)."""
    y = np.asarray(y, dtype=complex)
    g11, g22 = y[..., 0, 0].real, y[..., 1, 1].real
    if np.any(g11 <= 0) or np.any(g22 <= 0):
        raise ValueError("negative input or output conductance: the device has negative-conductance activity")
    a_opt = np.sqrt(g11 / g22)
    phi = math.pi - np.angle(y[..., 0, 1] + np.conj(y[..., 1, 0]))
    return a_opt, np.angle(np.exp(1j * phi))


def ring_gm(y, stages=STAGES, k=1):
    """Largest shunt conductance across a ring section that still sustains mode k, eq. (13) with G_d = 0."""
    y = np.asarray(y, dtype=complex)
    s = y[..., 0, 1] + np.conj(y[..., 1, 0])
    return -(y[..., 0, 0].real + y[..., 1, 1].real) - np.abs(s) * np.cos(np.angle(s) + 2 * math.pi * k / stages)


def ring_gm_best(y, stages=STAGES):
    """G_m of the stronger of the two rotating modes of a three-stage ring."""
    return np.maximum(ring_gm(y, stages, 1), ring_gm(y, stages, stages - 1))


def fmax(freq, u):
    """Frequency where U falls to 1, extrapolated at -20 dB/decade from the top of the sweep if U > 1 there."""
    freq, u = np.asarray(freq, float), np.asarray(u, float)
    below = np.nonzero(u <= 1)[0]
    if below.size:
        i = below[0]
        if i == 0:
            return float(freq[0])
        lf = np.interp(0.0, [np.log10(u[i]), np.log10(u[i - 1])], [np.log10(freq[i]), np.log10(freq[i - 1])])
        return float(10 ** lf)
    return float(freq[-1] * math.sqrt(u[-1]))


def with_series_base(y, z_series):
    """Y of the section with an impedance in series with port 1 (the base coil and coupling MIM)."""
    y = np.asarray(y, dtype=complex)
    z = np.linalg.inv(y)
    z = z.copy()
    z[..., 0, 0] += z_series
    return np.linalg.inv(z)


def coil_impedance(freq, inductance, q, f_q=F0):
    return 2j * math.pi * freq * inductance + 2 * math.pi * f_q * inductance / q


def cmim(width, length, area=1.5e-15, perimeter=40e-18):
    """MIM capacitance from the kit's unit area and perimeter figures (width and length in metres)."""
    return area * width * length * 1e12 + perimeter * 2 * (width + length) * 1e6


# NETLIST VALUES

def _value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "g": 1e9, "k": 1e3}
    return float(match[1]) * scale[match[2].lower()[:1]] if match[2] else float(match[1])


def instance_parameters(path, instance):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            return {key.lower(): _value(value) for key, value in (word.split("=") for word in words if "=" in word)}
    raise ValueError(f"{path}: no instance {instance}")


def design_values():
    top, core = ROOT / "spice/gt_coils.spice", ROOT / "spice/gt_core.spice"
    coupling = instance_parameters(core, "xcc1")
    return {"l_b": instance_parameters(top, "xlb1")["l"], "l_d": instance_parameters(top, "xld1")["l"],
            "c_c": cmim(coupling["w"], coupling["l"])}


# SIMULATION

DECK = """\
* ring stage two-port at {current_ma} mA
.lib cornerHBT.lib hbt_typ
.temp 27
vb b 0 dc {vbb} ac {ac1}
vc c 0 dc {vcc} ac {ac2}
ie e 0 dc {current}
cshort e 0 1
{units}
.ac dec 40 1g 2t
.control
run
wrdata {out} i(vb) i(vc)
.endc
.end
"""


def simulate(folder, current=6e-3, units=6, vbb=1.18, vcc=1.2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil_copy_spiceinit(folder)
    results = []
    for port in (1, 2):
        out = folder / f"port{port}.txt"
        out.unlink(missing_ok=True)
        deck = folder / f"port{port}.sp"
        deck.write_text(DECK.format(current_ma=current * 1e3, vbb=vbb, vcc=vcc, current=current, out=out.name,
                                    ac1=1 if port == 1 else 0, ac2=1 if port == 2 else 0,
                                    units="\n".join(f"xq{n} c b e 0 npn13G2 Nx=1" for n in range(units))))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        if done.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-500:]}{done.stderr[-500:]}")
        results.append(out.read_text())
    return y_from_runs(*results)


def shutil_copy_spiceinit(folder):
    source = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not source.exists():
        raise FileNotFoundError(f"{source}: the kit's ngspice start-up file is missing")
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")


def read_wrdata(text, vectors=2):
    """Columns of an ngspice wrdata file of complex vectors: frequency, then one complex value per vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 * vectors:
            raise ValueError(f"line {number}: {len(words)} columns, expected {3 * vectors}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError("fewer than two frequency points")
    data = np.array(rows)
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def y_from_runs(port1_text, port2_text):
    """Y from two runs, each driving one port with 1 V: ngspice's source current flows into the + node."""
    freq, (i1a, i2a) = read_wrdata(port1_text)
    freq_b, (i1b, i2b) = read_wrdata(port2_text)
    if freq.shape != freq_b.shape or not np.allclose(freq, freq_b):
        raise ValueError("the two runs have different frequency points")
    y = np.empty((len(freq), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = -i1a, -i2a
    y[:, 0, 1], y[:, 1, 1] = -i1b, -i2b
    return freq, y


# REPORT

def analyse(freq, y, values, q=15.0, f0=F0):
    index = int(np.argmin(np.abs(freq - f0)))
    u = mason_u(y)
    a_opt, phi_opt = optimum(y[index])
    z_base = 1 / (2j * math.pi * freq * values["c_c"]) + coil_impedance(freq, values["l_b"], q)
    y_lb = with_series_base(y, z_base)
    y_cc = with_series_base(y, 1 / (2j * math.pi * freq * values["c_c"]))
    sweep = np.linspace(0, 3 * values["l_b"], 121)
    gm_sweep = [float(ring_gm_best(with_series_base(y[index], 1 / (2j * math.pi * f0 * values["c_c"])
                                                    + coil_impedance(f0, inductance, q)))) for inductance in sweep]
    g_d = 1 / (q * 2 * math.pi * f0 * values["l_d"])
    gm_lb = float(ring_gm_best(y_lb[index]))
    return {
        "f_ghz": freq[index] / 1e9,
        "u_db": 10 * math.log10(u[index]),
        "fmax_ghz": fmax(freq, u) / 1e9,
        "a_opt": float(a_opt),
        "phi_opt_deg": math.degrees(phi_opt),
        "gm_no_lb_ms": float(ring_gm_best(y_cc[index])) * 1e3,
        "gm_lb_ms": gm_lb * 1e3,
        "lb_best_ph": sweep[int(np.argmax(gm_sweep))] * 1e12,
        "gm_lb_best_ms": max(gm_sweep) * 1e3,
        "gd_coil_ms": g_d * 1e3,
        "q_min": 1 / (gm_lb * 2 * math.pi * f0 * values["l_d"]) if gm_lb > 0 else math.inf,
        "small_signal_margin": gm_lb / g_d,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/activity"))
    parser.add_argument("--current", type=float, default=6e-3, help="stage current in A")
    args = parser.parse_args(argv)
    values = design_values()
    freq, y = simulate(args.folder, args.current)
    figures = analyse(freq, y, values)
    table = Path(args.folder) / "activity.csv"
    u = mason_u(y)
    a_opt, phi_opt = optimum(y)
    with table.open("w") as out:
        out.write("f_ghz,u_db,a_opt,phi_opt_deg,gm_ring_ms\n")
        for k, f in enumerate(freq):
            out.write(f"{f / 1e9:.4g},{10 * math.log10(u[k]):.4g},{a_opt[k]:.4g},{math.degrees(phi_opt[k]):.4g},"
                      f"{float(ring_gm_best(y[k])) * 1e3:.4g}\n")
    print(f"l_b = {values['l_b'] * 1e12:.4g} pH, l_d = {values['l_d'] * 1e12:.4g} pH, c_c = {values['c_c'] * 1e15:.4g} fF")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
