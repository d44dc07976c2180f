#!/usr/bin/env python3
"""The datasheet, doc/datasheet.md, from the spec/values.csv of signoff runs, the model's records and the curves."""
import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIGS = ("signoff/goringtripler.toml", "signoff/gt_core.toml")
TOP = "spice/goringtripler.spice"

# netlist behind each bench's figures; a bench missing here fails the generation, so none goes unlabelled
WHOLE = {"cal", "startup", "inphase", "cosim_smoke", "selectivity", "modes", "mode_start", "power_up"}
BLOCK = {"comparator", "bias_loop", "bias_startup", "bias_ready", "bias_ready_supply", "detector", "dac_step",
         "buffer_bias", "power_on", "por_ramp", "prescaler", "tune"}
NETLIST = {
    **{bench: "extracted core" for bench in WHOLE},
    **{bench: "schematic" for bench in BLOCK},
    "ring": "extracted",
    "symmetry": "extracted",
    "model": "model",
    "logic": "RTL",
    "flow": "routed layout",
}
NETLIST_WORDS = {
    "extracted core": "gt_core from its extracted layout, the other blocks from their schematics",
    "schematic": "the block's schematic",
    "extracted": "gt_core from its extracted layout",
    "model": "the steady-state model, with its parameters from block runs at the same corner",
    "RTL": "the RTL in Icarus",
    "routed layout": "the routed logic",
}
NO_CORNER = {"logic", "flow", "symmetry"}

# notes beside rows whose figures leave something out that a reader would take as included
PATH_NOTE = ("Without the emitter and collector path inductance. With it the search ends at lower codes, at the "
             "bottom of the DAC range at ff_cold, and P3 after calibration is lower than shown here.")
ROW_NOTES = {"p3": PATH_NOTE, "p3_typ": PATH_NOTE, "p3_stretch": PATH_NOTE, "cal_code_range": PATH_NOTE}

PINS = {
    "VCC": ("supply", "analog supply of the core, buffer, bias, DAC and detector"),
    "VDDD": ("supply", "supply of the calibration logic, comparator and code drivers"),
    "VSS": ("ground", "substrate and ground"),
    "VREF": ("in", "0.600 V reference, sets the bias current and the swing target"),
    "CLK": ("in", "100 MHz clock of the search, also the comparator strobe"),
    "EN": ("in", "enable, active high (low stops the ring and resets the code to 10000)"),
    "RFOUT": ("out", "third harmonic near 126 GHz into 50 ohm"),
    "DONE": ("out", "high once the search has ended"),
    "CODE4": ("out", "DAC code found, most significant bit (reset value 10000)"),
    "CODE3": ("out", "DAC code found"),
    "CODE2": ("out", "DAC code found"),
    "CODE1": ("out", "DAC code found"),
    "CODE0": ("out", "DAC code found, least significant bit"),
}

MODEL_FIGURES = ("code", "p3_dbm", "p3_transistor_dbm", "p3_error_db", "f3_ghz", "f3_transistor_ghz",
                 "swing_mv", "p1_dbm")
AGREEMENT = ("corner", "code", "p3_dbm", "p3_transistor_dbm", "p3_signed_error_db", "f3_ghz", "f3_transistor_ghz",
             "swing_mv", "swing_transistor_mv")
REJECTION = ("draws", "median_db", "p1_db", "yield_15db", "yield_25db")
CALIBRATION = ("corner", "sample", "code", "swing_error_pct", "cycles")
CURVES = ("temp_c", "vdd_v", "p3_dbm", "f3_ghz", "swing_mv", "power_mw")
PHASE_NOISE = ("carrier_ghz", "swing_mv", "loop_ghz", "loop_gain", "q", "open_noise_nv", "tank_ohm",
               "noise_current_pa", "l_1mhz_fundamental_dbc", "l_1mhz_output_dbc", "l_10mhz_fundamental_dbc",
               "l_10mhz_output_dbc")
PICTURES = ("spectrum.png", "curves.png", "cal_search.png", "startup.png")
WHERE = re.compile(r"^(?P<corner>[a-z]+(_[a-z]+)?)(?P<rest>\W.*)?$")


class DatasheetError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


# CONFIGURATIONS

def load_config(path, root):
    """Benches and rows of a configuration and everything it includes."""
    data = tomllib.loads(need(root / path).read_text())
    benches, rows = {}, []
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        more_benches, more_rows = load_config(name, root)
        benches.update(more_benches)
        rows += more_rows
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    rows += data.get("spec", [])
    return benches, rows


def config_rows(config, root):
    benches, rows = load_config(config, root)
    name = Path(config).stem
    result = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"{config}: row {row['name']} reads bench {bench}, which is not configured")
        if bench not in NETLIST:
            raise DatasheetError(f"{config}: bench {bench} has no netlist class in the datasheet")
        corners = tuple(row.get("corners", CORNERS))
        if bench in NO_CORNER or "no_corners" in benches[bench]:
            corners = ("tt",)
        result.append({**row, "config": name, "bench": bench, "corners": corners})
    return result


# SIGNOFF VALUES

def read_values(path):
    """{row: {where: value}} from a spec/values.csv; a garbled line fails."""
    text = need(path).read_text()
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number_, fields in enumerate(csv.reader(io.StringIO("\n".join(lines[1:]))), 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number_}: {len(fields)} fields, expected 5")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not WHERE.match(where):
            raise DatasheetError(f"{path} line {number_}: garbled row or place '{row}', '{where}'")
        table = values.setdefault(row, {})
        if where in table:
            raise DatasheetError(f"{path} line {number_}: {row} at {where} given twice")
        table[where] = number(value, f"{path} line {number_}")
    return values


def corner_values(row, found, source):
    """{corner: value} for a row, taking the worst of a row's points at each corner; samples apart."""
    nominal, samples = {}, []
    for where, value in found.items():
        match = WHERE.match(where)
        corner, rest = match["corner"], match["rest"]
        if corner not in CORNERS:
            raise DatasheetError(f"{source}: row {row['name']} at unknown place '{where}'")
        if rest and "sample" in rest.lower() and not (row.get("statistic") and row["statistic"] in rest):
            samples.append(value)
        else:
            nominal.setdefault(corner, []).append(value)
    worst = max if "max" in row and "min" not in row else min
    picked = {corner: worst(points) for corner, points in nominal.items()}
    missing = [corner for corner in row["corners"] if corner not in picked]
    # a row over mismatch samples is judged on its samples alone, with no nominal value at a corner
    if missing and not (row.get("samples") and (picked if row.get("statistic") else samples)):
        raise DatasheetError(f"{source}: row {row['name']} has no value at {', '.join(missing)}")
    if row.get("samples") and not row.get("statistic") and not samples:
        raise DatasheetError(f"{source}: row {row['name']} has no mismatch samples")
    return picked, samples


def spread(picked):
    """(least, corner), (tt or None), (greatest, corner) over the corners."""
    least = min(picked.items(), key=lambda item: (item[1], CORNERS.index(item[0])))
    greatest = max(picked.items(), key=lambda item: (item[1], -CORNERS.index(item[0])))
    return (least[1], least[0]), picked.get("tt"), (greatest[1], greatest[0])


# MODEL RECORDS

def read_model_log(path):
    """Figures printed by the model's command bench, with or without the bench's prefix."""
    values = {}
    for line in need(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(model\.)?(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[2] not in MODEL_FIGURES:
            continue
        value = number(match[3], f"{path}: {match[2]}")
        if match[2] in values and values[match[2]] != value:
            raise DatasheetError(f"{path}: {match[2]} printed twice with different values")
        values[match[2]] = value
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return values


def model_runs(folder, model_dir):
    """The model against the transistors: tt from the sign-off's own run, the other corners from the records.

    The sign-off judges the agreement row at tt alone and runs the model bench there only, so the other
    corners come from `make model-records`, which runs the same bench at each corner.
    """
    base = Path(folder) / "spec" / "model" / "tt"
    logs = [base / name for name in ("command.log", "post.log", "run.log") if (base / name).is_file()]
    if not logs:
        raise DatasheetError(f"{base}: no log of the model bench")
    errors = []
    for log in logs:
        try:
            tt = read_model_log(log)
            break
        except DatasheetError as error:
            errors.append(str(error))
    else:
        raise DatasheetError("; ".join(errors))
    runs = {"tt": (tt, f"`model` of goringtripler in {folder}")}

    records = {row["corner"]: row for row in read_table(Path(model_dir) / "agreement.csv", AGREEMENT)}
    for corner in CORNERS[1:]:
        if corner not in records:
            raise DatasheetError(f"{model_dir}/agreement.csv: no row for {corner}")
        runs[corner] = (records[corner], "`make model-records`")
    return runs

def read_records(path, names):
    """quantity,value rows (a header and # lines are skipped); each name exactly once."""
    values = {}
    for number_, line in enumerate(need(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.strip().startswith("quantity,"):
            continue
        fields = line.split(",")
        if len(fields) < 2 or not fields[0].strip():
            raise DatasheetError(f"{path} line {number_}: garbled '{line}'")
        name = fields[0].strip()
        if name in values:
            raise DatasheetError(f"{path} line {number_}: {name} given twice")
        values[name] = number(fields[1], f"{path} line {number_}")
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return values


def read_table(path, columns):
    """Rows of a CSV with the given header (# lines skipped), every field a number except a corner."""
    lines = [line for line in need(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number_, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise DatasheetError(f"{path} row {number_}: {len(fields)} fields, expected {len(columns)}")
        if "failed" in fields:
            raise DatasheetError(f"{path} row {number_}: the record says failed")
        row = {}
        for column, field in zip(columns, fields):
            if column == "corner":
                if field not in CORNERS:
                    raise DatasheetError(f"{path} row {number_}: unknown corner '{field}'")
                row[column] = field
            else:
                row[column] = number(field, f"{path} row {number_}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


# TEXT

def figure(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    statistic = f"{row['statistic']} " if row.get("statistic") else ""
    if low is not None and high is not None:
        return f"{statistic}{figure(low)} to {figure(high)}"
    if low is not None:
        return f"{statistic}at least {figure(low)}"
    return f"{statistic}at most {figure(high)}"


def run_name(row):
    return f"`{row['bench']}` of {row['config']}, {row['netlist']}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def diagram(root):
    text = need(root / "README.md").read_text()
    match = re.search(r"```\n(.*?)```", text, re.S)
    if not match:
        raise DatasheetError("README.md: no block diagram")
    return match[1].rstrip("\n")


def top_pins(root):
    text = need(root / TOP).read_text()
    match = re.search(r"^\.subckt goringtripler (.+)$", text, re.M)
    if not match:
        raise DatasheetError(f"{TOP}: no .subckt goringtripler line")
    ports = match[1].split()
    if set(ports) != set(PINS):
        raise DatasheetError(f"{TOP}: ports {' '.join(ports)} differ from the datasheet's pin list")
    return ports


def operating(root):
    corners = tomllib.loads(need(root / "signoff/goringtripler.limits.toml").read_text())["corner"]
    supply = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    typical = next(corner for corner in corners if corner["name"] == "tt")
    return [
        ("VCC, VDDD", figure(min(supply)), figure(typical["vdd"]), figure(max(supply)), "V"),
        ("Temperature", figure(min(temp)), figure(typical["temp"]), figure(max(temp)), "C"),
        ("VREF, from 1 kohm", "", "0.600", "", "V"),
        ("CLK", "", "100", "", "MHz"),
        ("RFOUT load", "", "50", "", "ohm"),
    ]


# GENERATION

def open_rows(root):
    """Names NAME:spec:ROW of the rows that signoff/pending lists as not met."""
    names = set()
    for line in need(root / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key)
    return names


def electrical(folders, root):
    """Rows of the electrical table, each with its values and run. A row with no value is allowed only where
    signoff/pending lists it, and is shown as open."""
    result = []
    pending = open_rows(root)
    for config, folder in zip(CONFIGS, folders):
        source = Path(folder) / "spec" / "values.csv"
        values = read_values(source)
        for row in config_rows(config, root):
            if row["name"] not in values:
                if f"{row['config']}:spec:{row['name']}" not in pending:
                    raise DatasheetError(f"{source}: no value of row {row['name']}")
                result.append({**row, "netlist": NETLIST[row["bench"]], "picked": {}, "sample_values": [],
                               "folder": str(folder), "open": True})
                continue
            picked, samples = corner_values(row, values[row["name"]], source)
            result.append({**row, "netlist": NETLIST[row["bench"]], "picked": picked, "sample_values": samples,
                           "folder": str(folder)})
    return result


def note_numbers(rows):
    """The notes that the rows call for, numbered in the order they first appear."""
    numbers = {}
    for row in rows:
        note = ROW_NOTES.get(row["name"])
        if note and note not in numbers:
            numbers[note] = len(numbers) + 1
    return numbers


def electrical_table(rows):
    notes = note_numbers(rows)
    lines = []
    for row in rows:
        name = row.get("about", row["name"])
        if row.get("stretch"):
            name += " (stretch)"
        if row["name"] in ROW_NOTES:
            name += f" ({notes[ROW_NOTES[row['name']]]})"
        if row.get("open"):
            lines.append((name, limit(row), "not met, see signoff/pending", "", "", row.get("unit", ""),
                          run_name(row)))
            continue
        if row["picked"]:
            lines.append(nominal_line(row, name))
        if row["sample_values"]:
            lines.append((f"{name} ({row['samples']} samples)", limit(row),
                          figure(min(row["sample_values"])), "", figure(max(row["sample_values"])), row.get("unit", ""),
                          run_name(row)))
    text = table(("Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Run"), lines)
    if notes:
        text += "\n\n" + "\n".join(f"({number}) {note}" for note, number in notes.items())
    return text


def nominal_line(row, name):
    (least, low_corner), typical, (greatest, high_corner) = spread(row["picked"])
    single = len(row["picked"]) == 1
    return (name, limit(row),
            "" if single and typical is not None else f"{figure(least)} ({low_corner})",
            figure(typical),
            "" if single and typical is not None else f"{figure(greatest)} ({high_corner})",
            row.get("unit", ""), run_name(row))


def model_section(folder, model_dir):
    runs = model_runs(folder, model_dir)
    rejection = read_records(Path(model_dir) / "rejection.csv", REJECTION)
    calibration = read_table(Path(model_dir) / "calibration.csv", CALIBRATION)
    for name in ("yield_15db", "yield_25db"):
        if not 0 <= rejection[name] <= 1:
            raise DatasheetError(f"{model_dir}/rejection.csv: {name} = {rejection[name]} is not a fraction")
    pictures = sorted(Path(model_dir).glob("*rejection*.png"))
    if len(pictures) != 1:
        raise DatasheetError(f"{model_dir}: expected one rejection PNG, found {len(pictures)}")

    lines = [table(("Corner", "Code", "P3 model (dBm)", "P3 transistors (dBm)", "Model less transistors (dB)",
                    "f3 model (GHz)", "f3 transistors (GHz)", "Swing model (mV)", "Run"),
                   [(corner, figure(run["code"]), figure(run["p3_dbm"]), figure(run["p3_transistor_dbm"]),
                     figure(run["p3_dbm"] - run["p3_transistor_dbm"]), figure(run["f3_ghz"]),
                     figure(run["f3_transistor_ghz"]), figure(run["swing_mv"]), source)
                    for corner, (run, source) in runs.items()])]

    summary = []
    for corner in CORNERS:
        points = [row for row in calibration if row["corner"] == corner]
        if not points:
            raise DatasheetError(f"{model_dir}/calibration.csv: no samples at {corner}")
        codes = sorted(int(row["code"]) for row in points)
        found = str(codes[0]) if codes[0] == codes[-1] else f"{codes[0]} to {codes[-1]}"
        summary.append((corner, len(points), found,
                        figure(max(abs(row["swing_error_pct"]) for row in points)),
                        figure(max(row["cycles"] for row in points))))
    return lines[0], rejection, table(("Corner", "Samples", "Code", "Largest swing error (%)", "Most cycles"),
                                      summary), pictures[0]


def record_source(path, pattern):
    """The run folders that a generated record names in its first line."""
    first = need(path).read_text().splitlines()[:1]
    match = re.search(pattern, first[0]) if first and first[0].startswith("#") else None
    if not match:
        raise DatasheetError(f"{path}: the first line does not name the runs it was generated from")
    return match[1]


def phase_noise_section(path):
    values = read_records(path, PHASE_NOISE)
    values["source"] = record_source(path, r"from (\S+), corner")
    rows = [
        ("Carrier at a collector (ring run)", figure(values["carrier_ghz"]), "GHz"),
        ("Carrier swing at a collector (ring run)", figure(values["swing_mv"]), "mV"),
        ("Zero-phase frequency of the ring-mode return ratio", figure(values["loop_ghz"]), "GHz"),
        ("Ring-mode return ratio there, small signal", figure(values["loop_gain"]), ""),
        ("Q from the return ratio's phase slope", figure(values["q"]), ""),
        ("Open-loop noise at a collector, one stage", figure(values["open_noise_nv"]), "nV/rtHz"),
        ("Open-loop collector impedance, ring mode", figure(values["tank_ohm"]), "ohm"),
        ("Equivalent noise current into the collector", figure(values["noise_current_pa"]), "pA/rtHz"),
        ("L(1 MHz) at 42 GHz, estimate", figure(values["l_1mhz_fundamental_dbc"]), "dBc/Hz"),
        ("L(10 MHz) at 42 GHz, estimate", figure(values["l_10mhz_fundamental_dbc"]), "dBc/Hz"),
        ("L(1 MHz) at RFOUT, 126 GHz, estimate", figure(values["l_1mhz_output_dbc"]), "dBc/Hz"),
        ("L(10 MHz) at RFOUT, 126 GHz, estimate", figure(values["l_10mhz_output_dbc"]), "dBc/Hz"),
    ]
    return values, table(("Quantity", "Value", "Unit"), rows)


def curves_section(path):
    rows = read_table(path, CURVES)
    return record_source(path, r"from (.+?), runs"), table(("Temperature (C)", "VCC (V)", "P3 (dBm)", "f3 (GHz)", "Swing (mV)", "Power (mW)"),
                 [(figure(row["temp_c"]), figure(row["vdd_v"]), figure(row["p3_dbm"]), figure(row["f3_ghz"]),
                   figure(row["swing_mv"]), figure(row["power_mw"])) for row in rows])


def residue_section(table):
    """The core's ring with the uncarried path inductance, from make core-residue, or nothing when not given."""
    if table is None:
        return ""
    text = need(table).read_text().strip()
    if "| Corner |" not in text:
        raise DatasheetError(f"{table}: no table of make core-residue")
    return f"""
### Core f3 with the uncarried path inductance

signoff simulates the extracted core, which holds no inductance. The coils' models carry the tank loops and the P and B paths, but each stage's emitter and collector paths are added only by `make core-residue` ({table}), which runs the core's ring with them at code 16. The residue is in every figure of this table, and in no other figure of this datasheet.

{text}
"""


def generate(folders, root, model_dir, pictures_dir, out, source=None, residue=None):
    root = Path(root)
    residue_text = residue_section(residue)
    rows = electrical(folders, root)
    model_table, rejection, calibration_table, rejection_png = model_section(folders[0], model_dir)
    noise, noise_table = phase_noise_section(Path(pictures_dir) / "phase_noise.csv")
    curves_source, curves_table = curves_section(Path(pictures_dir) / "curves.csv")
    for name in PICTURES:
        need(Path(pictures_dir) / name)
    need(root / "doc/layout.png")
    pins = top_pins(root)

    base = Path(out).parent
    relative = lambda path: Path(os.path.relpath(Path(path).resolve(), base.resolve())).as_posix()  # noqa: E731
    picture = lambda name: relative(Path(pictures_dir) / name)  # noqa: E731
    run, core_run = folders
    analog = [row for row in rows if row["netlist"] not in ("RTL", "routed layout")]
    logic = [row for row in rows if row["netlist"] in ("RTL", "routed layout")]
    classes = sorted({row["netlist"] for row in rows})

    text = f"""# goringtripler datasheet

Generated by `make datasheet` (doc/generators/datasheet.py) from the `signoff run` output folders {run} and {core_run}, the model's records in {model_dir}, and the records of `make curves` and `make phase-noise` in {pictures_dir}.{f" The run folders come from {source}." if source else ""} Edits are lost at the next generation.

goringtripler is a 126 GHz D-band LO source on IHP SG13G2. A three-stage npn13G2 ring with coil loads oscillates near 42 GHz. The three emitters meet at the combiner node X, where the fundamental cancels and the third harmonic adds (triple-push), and a common-emitter buffer drives that harmonic into 50 ohm. At enable the ring starts at code 16 of a 5-bit tail-current DAC, and a successive-approximation search then sets the code so that the core swing meets its target of 2 VREF / 3.

```
{diagram(root)}
```

## Pins

{table(("Pin", "Direction", "Description"), [(pin, *PINS[pin]) for pin in pins])}

## Operating conditions

{table(("Parameter", "Min", "Typ", "Max", "Unit"), operating(root))}

The five corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C), ff_cold (1.26 V, -40 C) and ff_hot (1.26 V, 85 C), with the kit's worst-case resistor, capacitor and HBT corners at ss and its best-case ones at ff.

## Electrical characteristics

Each figure below is a row of the specification, read at the five corners unless the row names fewer. Min and Max name the corner where they occur, and Typ is the tt value. A row judged at several points of a corner (the in-phase loop gain at codes 0, 16 and 31) shows the worst point. The `cal` figures are read in a 1 ns window that ends 0.1 ns before the last clock edge. Core swing is the mean fundamental amplitude at the three collectors, and the swing error is taken against the nominal target 2 VREF / 3 = 0.400 V. The run column names the bench and its configuration, and what was simulated:

{chr(10).join(f"- {name}: {NETLIST_WORDS[name]}" for name in classes if name not in ("RTL", "routed layout"))}

{electrical_table(analog)}

The calibration logic is judged once, since RTL simulation and routing have no process corner:

{electrical_table(logic)}

## Model

The steady-state model against a whole-circuit transistor run that its bench makes at the same corner and at the code of the model's own search (gt_core extracted). The specification's agreement row is judged at tt:

{model_table}

Over {figure(rejection["draws"])} mismatch draws of the model, the fundamental at RFOUT lies a median {figure(rejection["median_db"])} dB below the third harmonic, and {figure(rejection["p1_db"])} dB at the 1 % point. {figure(rejection["yield_15db"] * 100)} % of the draws meet 15 dB and {figure(rejection["yield_25db"] * 100)} % meet 25 dB.

![Fundamental rejection over mismatch, model (make model-records)]({relative(rejection_png)})

The model's search over its mismatch samples:

{calibration_table}

## Curves

### Output spectrum

Harmonics of the output into 50 ohm at tt after the search, over the 1 ns window that ends 0.1 ns before the last clock edge (`cal` of goringtripler at tt in {run}, extracted core).

![Output spectrum at tt]({picture("spectrum.png")})

### P3 and f3 against temperature and supply

The ring at code 16 and tt process, swept in temperature at 1.20 V and in VCC at 27 C (`make curves`, `ring` of the records configuration in {curves_source}, extracted core). VDDD stays at 1.20 V in the supply sweep. The search is not run here, so the swing follows the supply and temperature at the reset code.

{curves_table}

![P3 and f3 against temperature and supply at tt]({picture("curves.png")})

### Calibration search

DAC code and core swing at each comparator strobe from enable (`cal` of goringtripler at tt in {run}, extracted core). The dashed line is the nominal target of 400 mV.

![Calibration search at tt]({picture("cal_search.png")})

### Start-up

Core swing from enable at the reset code at ss_cold, each point the half peak-to-peak over one period (`startup` of goringtripler at ss_cold in {run}, extracted core).

![Start-up envelope at ss_cold]({picture("startup.png")})

### Layout

gt_core as drawn (`make layout-png`):

![gt_core layout]({relative(root / "doc/layout.png")})
{residue_text}
## Phase noise (estimate)

The figures below are an estimate from .noise and .ac at the operating point (`make phase-noise`, runs in {noise["source"]}), not a periodic noise analysis, and no phase-noise figure of this IP has been simulated in any other way. The `phase_noise` bench of the records configuration runs the whole circuit at tt and code 16 with the extracted core. It breaks the ring at its three bases and injects in the ring mode, which gives the ring-mode return ratio T and its phase slope, and so Q = (f/2) |d phase(T) / df| where the phase of T falls through zero. The noise of V(C1) - V(C2) in the closed ring holds the two rotating modes, each the open-loop noise of one stage divided by |1 - T|^2 of its mode, from which the open-loop noise of one stage at its collector follows. With noise density S from each of the three stages and a carrier of amplitude A at f0 (from the `ring` run at tt beside it),

L(df) = 10 log10( S / (3 A^2) (1 + (f0 / (2 Q df))^2) ),

and 20 log10 3 = 9.5 dB more at RFOUT. The estimate leaves out the up-conversion of flicker noise and the cyclostationary noise of the large-signal swing, and it takes the noise and the phase slope at the operating point rather than over the swing. It should be read as an optimistic figure, most of all at 1 MHz.

{noise_table}
"""
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/goringtripler")
    parser.add_argument("core_run", nargs="?", default="build/signoff/gt_core")
    parser.add_argument("--root", default=".")
    parser.add_argument("--model", default="doc/model")
    parser.add_argument("--pictures", default="doc/datasheet")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--source", help="where the run folders come from, for the header")
    parser.add_argument("--residue", help="build/residue/table.md of make core-residue")
    args = parser.parse_args(argv)
    try:
        generate((args.run, args.core_run), args.root, args.model, args.pictures, args.out, args.source, args.residue)
    except (OSError, KeyError, tomllib.TOMLDecodeError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
