#!/usr/bin/env python3
"""Model bench: block runs at one corner, the steady-state model, and the whole circuit at the model's code."""
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import cal_post  # noqa: E402
import loop_gain  # noqa: E402
import rawfile  # noqa: E402
import spectrum  # noqa: E402
from model import oscillator, params  # noqa: E402
from model.blocks import read_columns  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
RESET_CODE = 16
RING_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
DETECTOR_AMPLITUDES = [0.44, 0.52]
WORKERS = 2
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


# SETTINGS

def settings():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except (KeyError, ValueError) as error:
        raise BenchError(f"the signoff environment is incomplete: {error}") from error
    stdcell = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (header, netlist, stdcell):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return {"folder": folder, "header": header, "netlist": netlist, "corner": corner, "temp": temp,
            "stdcell": stdcell, "osdi": kit / "libs.tech" / "ngspice" / "osdi"}


# DECKS

def fill(template, setup, **values):
    text = (TEMPLATES / template).read_text()
    fields = {"HEADER": setup["header"], "NETLIST": setup["netlist"], "STDCELL": setup["stdcell"], "ROOT": ROOT}
    fields.update(values)
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled fields {left}")
    return text


def run_deck(setup, name, text, extra=None):
    """Write the deck into its own folder and run ngspice on one thread; returns the folder and the log."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's MOS and resistor models are OSDI modules, which ngspice loads from a .spiceinit beside the deck.
    # ngspice would run two threads by default, and the whole-circuit deck does not set its own.
    init = ["set num_threads=1"] + [f"osdi '{setup['osdi'] / library}'" for library in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for file_name, content in (extra or {}).items():
        (folder / file_name).write_text(content)
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"{name}_s = {time.monotonic() - start:.1f}")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {done.returncode}, see {folder / (name + '.log')}")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return folder, log


def echoed(log, key, count):
    """Numbers of the lines 'MODEL key ...', each with exactly count numbers."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MODEL" and words[1] == key:
            if len(words) != count + 2:
                raise BenchError(f"garbled line '{line}'")
            rows.append([float(word) for word in words[2:]])
    if not rows:
        raise BenchError(f"no 'MODEL {key}' line in the log")
    return rows


# BLOCK RUNS

def pairs(values):
    return [[float(z.real), float(z.imag)] for z in values]


def tail_op(setup):
    runs = []
    for code in range(32):
        runs += [f"alterparam code={code}", "reset", "op",
                 "let tail = l.xcoils.xle.lcoil#branch",
                 "let target = v(vr) - v(vd)",
                 "let vce = v(c1) - v(x)",
                 f'echo "MODEL op {code} $&tail $&target $&vce"']
    _, log = run_deck(setup, "tail_op", fill("tail_op.sp", setup, RUNS="\n".join(runs)))
    rows = echoed(log, "op", 4)
    if [int(row[0]) for row in rows] != list(range(32)):
        raise BenchError("tail_op: codes missing from the log")
    return {"codes": list(range(32)), "tail_a": [row[1] for row in rows], "target_v": [row[2] for row in rows],
            "collector_emitter_v": [row[3] for row in rows]}


def ring_ac(setup):
    runs = []
    for code in RING_CODES:
        runs += [f"alterparam code={code}", "alterparam vinject=1", "alterparam iinject=0",
                 "alterparam icollector=0", "reset", "ac lin 176 30g 65g",
                 f"wrdata ring_v_{code}.txt v(a1) v(b1) i(vinj1)",
                 "alterparam vinject=0", "alterparam iinject=1", "reset", "ac lin 176 30g 65g",
                 f"wrdata ring_i_{code}.txt v(a1) v(b1) i(vinj1)",
                 "alterparam iinject=0", "alterparam icollector=1", "reset", "ac lin 176 30g 65g",
                 f"wrdata ring_c_{code}.txt v(c1) v(b2)"]
    folder, _ = run_deck(setup, "ring_ac", fill("ring_ac.sp", setup, RUNS="\n".join(runs)))
    loops, collectors, couplings = [], [], []
    freq = None
    for code in RING_CODES:
        f_v, (v_return, v_forward, _) = read_columns(folder / f"ring_v_{code}.txt", 3)
        f_i, (_, _, i_break) = read_columns(folder / f"ring_i_{code}.txt", 3)
        f_c, (v_collector, v_next) = read_columns(folder / f"ring_c_{code}.txt", 2)
        if not (np.array_equal(f_v, f_i) and np.array_equal(f_v, f_c)):
            raise BenchError("ring_ac: the runs' frequencies differ")
        freq = f_v
        loop = loop_gain.loop_gain(v_return, v_forward, i_break)
        loops.append(loop)
        collectors.append(v_collector * (1 - loop))
        couplings.append(v_next / v_collector)
    return {"ring_codes": RING_CODES, "ring_freq_hz": [float(f) for f in freq],
            "ring_loop": [pairs(x) for x in loops], "ring_tank": [pairs(x) for x in collectors],
            "ring_coupling": [pairs(x) for x in couplings]}


def combiner_ac(setup):
    circuit = (ROOT / "benches" / "static_circuit.inc").read_text()
    core_line = re.compile(r"^(xcore .* b3) x (t gt_core)$", re.M)
    circuit, count = core_line.subn(r"\1 xe \2", circuit)
    if count != 1:
        raise BenchError("combiner_ac: the core's instance line was not found once in static_circuit.inc")
    circuit = circuit.replace(".include supplies.inc", f".include {ROOT / 'benches' / 'supplies.inc'}")
    folder, _ = run_deck(setup, "combiner_ac", fill("combiner_ac.sp", setup, CODE=RESET_CODE),
                         extra={"combiner_circuit.inc": "* generated by model/model_bench.py from "
                                "benches/static_circuit.inc, the core's X port renamed xe\n" + circuit})
    freq, (v_load_side, v_core_side, current, v_out) = read_columns(folder / "combiner.txt", 4)
    # the source current flows from x through the source into xe, so the load at x is fed -i
    load = v_load_side / -current
    core = v_core_side / current
    if np.any(load.real < 0):
        raise BenchError("combiner_ac: the load at X shows a negative resistance, so the split is wrong")
    return {"combiner_code": RESET_CODE, "combiner_freq_hz": [float(f) for f in freq],
            "combiner_load": pairs(load), "combiner_core": pairs(core),
            "output_transfer": pairs(v_out / v_load_side)}


def unit_runs(setup, operating):
    """I-V and Y of one npn13G2 unit at a sixth of a stage's current, at the stage's V_CE, reset code."""
    index = operating["codes"].index(RESET_CODE)
    unit_current = operating["tail_a"][index] / 18
    vce = operating["collector_emitter_v"][index]
    folder, _ = run_deck(setup, "unit_dc", fill("unit_dc.sp", setup, VCE=f"{vce:.5f}"))
    vbe, (collector,) = read_columns(folder / "unit_dc.txt", 1, complex_data=False)
    if not collector[0] < unit_current < collector[-1]:
        raise BenchError("unit_dc: the sweep does not reach the stage's unit current")
    vbase = float(np.interp(np.log(unit_current), np.log(collector), vbe))
    folder, log = run_deck(setup, "unit_ac", fill("unit_ac.sp", setup, VCE=f"{vce:.5f}", VBE=f"{vbase:.6f}"))
    biased = echoed(log, "collector_a", 1)[0][0]
    if abs(biased / unit_current - 1) > 0.02:
        raise BenchError(f"unit_ac: biased at {biased:.4g} A against {unit_current:.4g} A")
    freq, (y11, y21) = read_columns(folder / "unit_ac_base.txt", 2)
    freq_collector, (y12, y22) = read_columns(folder / "unit_ac_collector.txt", 2)
    if not np.array_equal(freq, freq_collector):
        raise BenchError("unit_ac: the two runs' frequencies differ")
    return {"unit_vbe_v": [float(v) for v in vbe], "unit_collector_a": [float(i) for i in collector],
            "unit_current_a": unit_current, "unit_freq_hz": [float(f) for f in freq],
            "unit_y11": pairs(y11), "unit_y21": pairs(y21), "unit_y12": pairs(y12), "unit_y22": pairs(y22)}


def detector_runs(setup, f0):
    runs = []
    for number, amplitude in enumerate(DETECTOR_AMPLITUDES):
        runs += [f"alterparam amp={amplitude}", "reset", "tran 2p 6n 0 2p",
                 f"write detector_{number}.raw v(c1) v(c2) v(c3) v(det) v(rep) v(vr) v(vd)"]
    folder, _ = run_deck(setup, "detector_tran", fill("detector_tran.sp", setup, F0=f"{f0:.6g}",
                                                     RUNS="\n".join(runs)))
    swings, differences, targets = [], [], []
    for number in range(len(DETECTOR_AMPLITUDES)):
        data = rawfile.read(folder / f"detector_{number}.raw")
        t = data["time"]
        inside = t >= t[-1] - 1e-9
        pins = [data[f"v(c{k})"][inside] for k in (1, 2, 3)]
        phasors = spectrum.harmonics(t[inside], pins, f0, orders=(1,))
        swings.append(float(np.mean([abs(p[1]) for p in phasors])))
        differences.append(cal_post.time_mean(t, data["v(det)"] - data["v(rep)"], t[-1] - 1e-9, t[-1]))
        targets.append(cal_post.time_mean(t, data["v(vr)"] - data["v(vd)"], t[-1] - 1e-9, t[-1]))
    if not differences[0] < 0 < differences[-1]:
        raise BenchError(f"detector_tran: DET - REP of {differences} V does not bracket the trip")
    return {"detector_swing_v": swings, "detector_difference_v": differences, "detector_target_v": targets}


def tank_inductance():
    """L_d of the collector coils, from the coil netlist."""
    text = (ROOT / "spice" / "gt_coils.spice").read_text()
    found = re.findall(r"^xld\d+ VL C\d VSS gt_coil l=([0-9.]+)p", text, re.M)
    if len(found) != 3 or len(set(found)) != 1:
        raise BenchError("the three L_d coils were not found, or differ, in spice/gt_coils.spice")
    return float(found[0]) * 1e-12


# WHOLE CIRCUIT

def whole_circuit(setup, code):
    deck = "\n".join([
        "goringtripler model bench: the whole circuit at a static code, the ring run",
        f".include {setup['header']}", f".include {setup['netlist']}", f".include {setup['stdcell']}",
        f".include {ROOT / 'spice' / 'gt_coils.spice'}", f".include {ROOT / 'spice' / 'gt_enable.spice'}",
        f".param code={code}", f".include {ROOT / 'benches' / 'static_circuit.inc'}",
        f".include {ROOT / 'benches' / 'ring_run.inc'}", ".end", ""])
    folder, _ = run_deck(setup, "whole_ring", deck)
    try:
        return cal_post.ring_figures(rawfile.read(folder / "ring.raw"), prefix="")
    except (OSError, ValueError) as error:
        raise BenchError(f"whole_ring: {error}") from error


# MAIN

def block_parameters(setup):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ring = pool.submit(ring_ac, setup)
        operating = tail_op(setup)
        combiner = pool.submit(combiner_ac, setup)
        unit = unit_runs(setup, operating)
        ring_result = ring.result()
        f0 = oscillator.Ring(ring_result, operating).frequency(RESET_CODE)
        detector = detector_runs(setup, f0)
        combiner_result = combiner.result()
    data = {"corner": setup["corner"], "temp_c": setup["temp"], "vref_v": 0.6,
            "tank_inductance_h": tank_inductance()}
    for part in (operating, ring_result, combiner_result, unit, detector):
        data.update(part)
    return data


def main():
    try:
        setup = settings()
        setup["folder"].mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        path = setup["folder"] / "model_parameters.json"
        params.save(path, block_parameters(setup))
        figures = oscillator.evaluate(params.load(path))
        print(f"blocks_s = {time.monotonic() - started:.1f}")
        transistor = whole_circuit(setup, figures["code"])
    except (BenchError, params.ParameterError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    result = dict(figures)
    result.update({
        "p3_transistor_dbm": transistor["p3_dbm"],
        "p3_error_db": abs(figures["p3_dbm"] - transistor["p3_dbm"]),
        "p3_signed_error_db": figures["p3_dbm"] - transistor["p3_dbm"],
        "f3_transistor_ghz": transistor["f3_ghz"],
        "swing_transistor_mv": transistor["swing_mv"],
        "p1_transistor_dbm": transistor["p1_dbm"],
        "rejection_transistor_db": transistor["h1_rejection_db"],
        "total_s": time.monotonic() - started,
    })
    (setup["folder"] / "model_figures.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
