#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "goringtripler.limits.toml"

# SWEEP SETTINGS
NPN_TEMPS = (-40, 27, 85)
NPN_VCE = (0.9, 1.2)
NPN_VBE = np.round(np.arange(0.70, 1.0001, 0.005), 3)
NPN_EMITTER_UM2 = 0.96 * 0.12  # le x we of the npn13G2 model card at Nx = 1
NPN_FT_HZ = 20e9  # fT is f |h21| here, valid where |h21| is well above 1
NPN_GM_HZ = 100e6  # above the self-heating pole, below f_beta
MIN_H21 = 3.0
MOS_LENGTHS_UM = (0.13, 0.5, 1.0)
MOS_WIDTH_UM = 10.0
MOS_VDS = 0.6
MOS_VGS_STEP = 0.005
INVERSION_LEVELS = (0.03, 0.1, 0.3, 1, 3, 10, 30)
DELAY_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_dlygate4sd1_1")
INVERTING = {"sg13g2_inv_1"}


class TableError(RuntimeError):
    pass


# PARSING

def rows(text, tag, width):
    """Fields after 'ROW tag' on each line, as floats; every row must have exactly width fields."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["ROW", tag]:
            continue
        if len(words) != width + 2:
            raise TableError(f"row of {tag} has {len(words) - 2} fields, not {width}: {line!r}")
        try:
            found.append([float(word) for word in words[2:]])
        except ValueError:
            raise TableError(f"row of {tag} is not numeric: {line!r}") from None
    if not found:
        raise TableError(f"no rows of {tag}")
    return np.array(found)


def measures(text, names):
    """Values of ngspice '.meas' lines 'name = value'; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if len(match) != 1:
            raise TableError(f"measure {name} found {len(match)} times")
        found[name] = float(match[0])
    return found


def columns(path, count):
    """The y columns of an ngspice wrdata file holding count vectors against one sweep."""
    if not Path(path).is_file() or not Path(path).read_text().strip():
        raise TableError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise TableError(f"{path} has {data.shape} values, not {2 * count} columns of a sweep")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds values that are not finite")
    return data[:, 0], [data[:, 2 * n + 1] for n in range(count)]


# EXTRACTION

def transit_frequency(test_hz, h21):
    """f |h21| on the -20 dB/decade slope; nan where |h21| is too small for that to hold."""
    h21 = np.abs(np.asarray(h21, dtype=float))
    return np.where(h21 >= MIN_H21, test_hz * h21, np.nan)


def inversion_level(gm_over_id):
    """EKV inversion coefficient from gm/ID, normalised to its own weak-inversion maximum."""
    ratio = np.asarray(gm_over_id, dtype=float)
    peak = np.max(ratio)
    if not peak > 0:
        raise TableError("gm/ID has no positive value")
    share = np.clip(ratio / peak, 1e-6, 1.0)
    return ((2.0 / share - 1.0) ** 2 - 1.0) / 4.0


def resample(levels, x, values):
    """values at each of levels, interpolated in log(x) along a monotonic stretch of x."""
    x, values = np.asarray(x, dtype=float), np.asarray(values, dtype=float)
    positive = x > 0
    x, values = x[positive], values[positive]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise TableError("the sweep is not monotonic where it is resampled")
    return np.interp(np.log(levels), np.log(x), values, left=np.nan, right=np.nan)


# DECKS

def corners():
    data = tomllib.loads(LIMITS.read_text())
    return [(entry["name"], entry["process"], entry["vdd"], entry["temp"]) for entry in data["corner"]]


def npn_deck(temp):
    values = " ".join(f"{value:.3f}" for value in NPN_VBE)
    vce = " ".join(f"{value:g}" for value in NPN_VCE)
    return f"""npn13G2 sweep at {temp} C
.lib cornerHBT.lib hbt_typ
.temp {temp}
vb b 0 dc 0.8 ac 1
vc c 0 dc 0.9
xq c b 0 0 npn13G2 Nx=1
.control
foreach vce {vce}
  alter vc dc = $vce
  foreach vbe {values}
    alter vb dc = $vbe
    op
    let ic = -i(vc)
    set collector = "$&ic"
    ac lin 1 {NPN_GM_HZ:g} {NPN_GM_HZ:g}
    let gm = -real(i(vc))
    set transconductance = "$&gm"
    ac lin 1 {NPN_FT_HZ:g} {NPN_FT_HZ:g}
    let h21 = abs(i(vc) / i(vb))
    echo "ROW npn {temp} $vce $vbe $collector $transconductance $&h21"
    destroy all
  end
end
.endc
.end
"""


def mos_deck(kind, length, data):
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_lv_{kind}"
    probes = " ".join(f"{device}[{name}]" for name in ("ids", "gm", "vdss", "fug"))
    return f"""sg13_lv_{kind} sweep at L = {length} um
.lib cornerMOSlv.lib mos_tt
vg g 0 0
vd d 0 {sign * MOS_VDS}
xm d g 0 0 sg13_lv_{kind} w={MOS_WIDTH_UM}u l={length}u ng=1
.control
save {probes}
dc vg 0 {sign * 1.2} {sign * MOS_VGS_STEP}
wrdata {data} {probes}
.endc
.end
"""


def delay_deck(process, vdd, temp):
    lines = [f"standard-cell delay, fan-out of 4, {process} {vdd} V {temp} C", f".lib cornerMOSlv.lib mos_{process}",
             ".include sg13g2_stdcell.spice", f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    for cell in DELAY_CELLS:
        lines += [f"xdrive_{cell} a_{cell} in vdd 0 {cell}", f"xdut_{cell} y_{cell} a_{cell} vdd 0 {cell}"]
        lines += [f"xload{n}_{cell} l{n}_{cell} y_{cell} vdd 0 {cell}" for n in range(4)]
        rise, fall = ("fall", "rise") if cell in INVERTING else ("rise", "fall")
        half = vdd / 2
        lines.append(f".meas tran {cell}_rise trig v(a_{cell}) val={half} {rise}=2 targ v(y_{cell}) val={half} rise=2")
        lines.append(f".meas tran {cell}_fall trig v(a_{cell}) val={half} {fall}=2 targ v(y_{cell}) val={half} fall=2")
    lines += [".tran 1p 10n", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*Timestep too small|.*simulation\(s\) aborted)", done.stdout + done.stderr):
        raise TableError(f"ngspice failed on {path}, see {name}.log")
    return done.stdout


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


# TABLES

def npn_table(text):
    data = rows(text, "npn", 6)
    table = []
    for temp, vce, vbe, collector, gm, h21 in data:
        ft = float(transit_frequency(NPN_FT_HZ, h21))
        table.append({"temp_c": temp, "vce_v": vce, "vbe_v": vbe, "ic_ma": collector * 1e3,
                      "jc_ma_um2": collector * 1e3 / NPN_EMITTER_UM2, "gm_ms": gm * 1e3, "ft_ghz": ft / 1e9})
    return table


def mos_table(kind, length, data_path):
    vgs, (ids, gm, vdsat, fug) = columns(data_path, 4)
    ids, vgs, vdsat = np.abs(ids), np.abs(vgs), np.abs(vdsat)
    conducting = ids > 1e-12
    vgs, ids, gm, vdsat, fug = vgs[conducting], ids[conducting], gm[conducting], vdsat[conducting], fug[conducting]
    ratio = gm / ids
    level = inversion_level(ratio)

    # below the gm/ID peak, leakage bends the curve back; keep the branch above it
    above = np.arange(len(ratio)) > np.argmax(ratio)
    above &= level > np.maximum.accumulate(np.concatenate([[-np.inf], level[:-1]]))
    vgs, ids, gm, vdsat, fug, ratio, level = (values[above] for values in (vgs, ids, gm, vdsat, fug, ratio, level))
    table = []
    for target in INVERSION_LEVELS:
        picked = [resample([target], level, values)[0] for values in (vgs, ratio, ids, fug, vdsat)]
        table.append({"device": f"sg13_lv_{kind}", "l_um": length, "inversion": target, "vgs_v": picked[0],
                      "gm_id_per_v": picked[1], "id_w_ua_um": picked[2] * 1e6 / MOS_WIDTH_UM,
                      "ft_ghz": picked[3] / 1e9, "vdsat_mv": picked[4] * 1e3})
    return table


def delay_table(name, text):
    values = measures(text, [f"{cell}_{edge}" for cell in DELAY_CELLS for edge in ("rise", "fall")])
    table = []
    for cell in DELAY_CELLS:
        rise, fall = values[f"{cell}_rise"] * 1e12, values[f"{cell}_fall"] * 1e12
        if not (0 < rise < 5000 and 0 < fall < 5000):
            raise TableError(f"{cell} at {name}: delays {rise:g} and {fall:g} ps are not plausible")
        table.append({"cell": cell, "corner": name, "rise_ps": rise, "fall_ps": fall, "mean_ps": (rise + fall) / 2})
    return table


def write_csv(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


# SUMMARY

def peak_ft(table, temp, vce):
    chosen = [row for row in table if row["temp_c"] == temp and row["vce_v"] == vce and not math.isnan(row["ft_ghz"])]
    if not chosen:
        raise TableError(f"no fT at {temp} C, {vce} V")
    return max(chosen, key=lambda row: row["ft_ghz"])


def at_current(table, temp, vce, current_ma, key):
    chosen = [row for row in table if row["temp_c"] == temp and row["vce_v"] == vce]
    return float(resample([current_ma], [row["ic_ma"] for row in chosen], [row[key] for row in chosen])[0])


def shown(value, form):
    return "n/a" if math.isnan(value) else format(value, form)


def summary(npn, mos, delay):
    lines = ["<!-- Generated by sizing/tables.py (make tables). Do not edit by hand. -->", "", "# Device and cell tables", "",
             "These figures come from ngspice runs of the kit models, made by `make tables`. The full sweeps are the CSV "
             "files in build/tables/. Bipolar and MOS runs use the typical process sections. "
             f"Current density is per the npn13G2 model card emitter of {NPN_EMITTER_UM2:.4f} um2 at Nx = 1. "
             f"fT is f |h21| at {NPN_FT_HZ / 1e9:g} GHz, and gm is the transconductance at the terminals at "
             f"{NPN_GM_HZ / 1e6:g} MHz, so it includes emitter and base resistance. The model's self-heating is on.", "",
             "## npn13G2, Nx = 1", "",
             "| T (C) | VCE (V) | peak fT (GHz) | IC at peak (mA) | fT at 1.5 mA (GHz) | VBE at 1 mA (V) | VBE at 1.5 mA (V) | gm at 1.5 mA (mS) |",
             "|---|---|---|---|---|---|---|---|"]
    for temp in NPN_TEMPS:
        for vce in NPN_VCE:
            peak = peak_ft(npn, temp, vce)
            lines.append(f"| {temp} | {vce:g} | {peak['ft_ghz']:.0f} | {peak['ic_ma']:.2f} | "
                         f"{at_current(npn, temp, vce, 1.5, 'ft_ghz'):.0f} | {at_current(npn, temp, vce, 1.0, 'vbe_v'):.3f} | "
                         f"{at_current(npn, temp, vce, 1.5, 'vbe_v'):.3f} | {at_current(npn, temp, vce, 1.5, 'gm_ms'):.1f} |")
    lines += ["", "## sg13_lv MOS at 27 C", "",
              f"Inversion level is the EKV coefficient found from gm/ID against its own weak-inversion peak, at |VDS| = {MOS_VDS} V "
              "and W = 10 um. PMOS voltages are magnitudes. fT is gm / (2 pi Cgg) with overlaps, and V_DSAT is the model's own. "
              "A level that the sweep does not reach above the gm/ID peak is marked n/a.", "",
              "| device | L (um) | IC | VGS (V) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | V_DSAT (mV) |", "|---|---|---|---|---|---|---|---|"]
    for row in mos:
        lines.append(f"| {row['device']} | {row['l_um']:g} | {row['inversion']:g} | {shown(row['vgs_v'], '.3f')} | "
                     f"{shown(row['gm_id_per_v'], '.1f')} | {shown(row['id_w_ua_um'], '.3g')} | {shown(row['ft_ghz'], '.3g')} | "
                     f"{shown(row['vdsat_mv'], '.0f')} |")
    names = list(dict.fromkeys(row["corner"] for row in delay))
    lines += ["", "## Standard-cell delay, fan-out of 4", "",
              "Each cell is driven by its own kind and loaded by four of its own kind, at the process, supply and temperature "
              "of each corner of the specification. The figure is the mean of the rising and falling 50 % delays, in ps.", "", "| cell | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for cell in DELAY_CELLS:
        lines.append(f"| {cell} | " + " | ".join(f"{row['mean_ps']:.0f}" for name in names for row in delay
                                                   if row["cell"] == cell and row["corner"] == name) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, fT and delay tables from ngspice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "tables.md")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    folder = args.out / "runs"
    shutil.rmtree(folder, ignore_errors=True)
    prepare(folder)

    jobs = [("npn", temp, lambda temp=temp: simulate(folder, f"npn_{temp}", npn_deck(temp))) for temp in NPN_TEMPS]
    for kind in ("nmos", "pmos"):
        for length in MOS_LENGTHS_UM:
            name = f"{kind}_l{length:g}"
            jobs.append(("mos", (kind, length, folder / f"{name}.txt"),
                         lambda name=name, kind=kind, length=length: simulate(folder, name, mos_deck(kind, length, f"{name}.txt"))))
    for name, process, vdd, temp in corners():
        jobs.append(("delay", name, lambda name=name, process=process, vdd=vdd, temp=temp:
                     simulate(folder, f"delay_{name}", delay_deck(process, vdd, temp))))

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outputs = list(pool.map(lambda job: job[2](), jobs))
        npn, mos, delay = [], [], []
        for (kind, key, _), text in zip(jobs, outputs):
            if kind == "npn":
                npn += npn_table(text)
            elif kind == "mos":
                mos += mos_table(*key)
            else:
                delay += delay_table(key, text)
        write_csv(args.out / "npn13g2.csv", npn)
        write_csv(args.out / "sg13_lv_mos.csv", mos)
        write_csv(args.out / "stdcell_delay.csv", delay)
        args.doc.write_text(summary(npn, mos, delay))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(npn)} npn13G2 points, {len(mos)} MOS rows, {len(delay)} delays; summary in {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
