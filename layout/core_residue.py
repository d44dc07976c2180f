#!/usr/bin/env python3
"""The extracted gt_core with the emitter and collector paths that no coil carries, as series L and R."""
import argparse
import csv
import math
import sys
from pathlib import Path

from core_extracted import logical_lines, subcircuit_span

STAGES = (1, 2, 3)
NUMBERS = ("l42_ph", "r42_ohm", "l126_ph", "r126_ohm")
COLUMNS = ("path", "carried_by", "geometry", *NUMBERS)
MODEL = "npn13g2"


# TABLE

def read_table(text):
    """Rows of the inductance table by path, every number checked."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError("the inductance table has no rows")
    reader = csv.DictReader(lines)
    if tuple(name.strip() for name in reader.fieldnames) != COLUMNS:
        raise ValueError(f"the inductance table's columns are {reader.fieldnames}, not {list(COLUMNS)}")
    rows = {}
    for row in reader:
        if None in row or None in row.values():
            raise ValueError(f"a row of the inductance table with {len(COLUMNS)} fields expected: {row}")
        path = row["path"].strip()
        if path in rows:
            raise ValueError(f"path {path} appears twice in the inductance table")
        entry = {"carried_by": row["carried_by"].strip()}
        for name in NUMBERS:
            try:
                number = float(row[name])
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: '{row[name]}'") from None
            if not math.isfinite(number) or number < 0:
                raise ValueError(f"{path}: {name} must be a finite number of at least 0, not {row[name]}")
            entry[name] = number
        rows[path] = entry
    return rows


def residue(rows):
    """L (H) and R (ohm) at 42 GHz of each stage's emitter and collector paths, which must be the only uncarried rows."""
    paths = {}
    for kind in ("emitter", "collector"):
        for stage in STAGES:
            path = f"{kind}_{stage}"
            if path not in rows:
                raise ValueError(f"the inductance table has no row {path}")
            if rows[path]["carried_by"]:
                raise ValueError(f"{path} is carried by {rows[path]['carried_by']}, so the core would hold it twice")
            if rows[path]["l42_ph"] <= 0 or rows[path]["r42_ohm"] <= 0:
                raise ValueError(f"{path}: l42_ph and r42_ohm must be above 0")
            paths[(kind, stage)] = (rows[path]["l42_ph"] * 1e-12, rows[path]["r42_ohm"])
    # a residue row that this netlist cannot place would drop out of every run without a sign
    unplaced = sorted(path for path, row in rows.items() if not row["carried_by"]
                      and path not in {f"{kind}_{stage}" for kind, stage in paths})
    if unplaced:
        raise ValueError(f"no place in the netlist for the uncarried paths {', '.join(unplaced)}")
    return paths


# NETLIST

def with_residue(text, paths, cell="gt_core"):
    """The netlist with each stage's npn13G2 emitters and collectors on new nodes, which reach X and C_K through L and R."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, cell)

    body = lines[start + 1:end]
    nets = {word.lower() for line in [lines[start], *body] for word in line.split()[1:] if "=" not in word}
    names = {line.split()[0].lower() for line in body}
    tanks, combiners, kept = {}, {}, []
    for line in body:
        words = line.split()
        lowered = [word.lower() for word in words]
        if words[0][0] not in "Xx" or MODEL not in lowered:
            kept.append(line)
            continue
        if lowered.index(MODEL) < 4:
            raise ValueError(f"an {MODEL} without collector, base and emitter: {line}")
        collector, base, emitter = words[1:4]
        stage = next((stage for stage in STAGES if collector.lower() == f"c{stage}"), None)
        if stage is None:
            raise ValueError(f"an {MODEL} whose collector is on no tank node C1 to C3: {line}")
        tanks[stage] = collector
        if combiners.setdefault(stage, emitter) != emitter:
            raise ValueError(f"stage {stage}'s emitters lie on both {combiners[stage]} and {emitter}")
        kept.append(" ".join([words[0], f"stage{stage}_c", base, f"stage{stage}_e", *words[4:]]))

    empty = [str(stage) for stage in STAGES if stage not in tanks]
    if empty:
        raise ValueError(f"no {MODEL} on the tank node of stage {', '.join(empty)}")

    # SERIES L AND R OF EACH PATH
    added = []
    for stage in STAGES:
        for kind, path, far in (("e", "emitter", combiners[stage]), ("c", "collector", tanks[stage])):
            inductance, resistance = paths[(path, stage)]
            near, middle, element = f"stage{stage}_{kind}", f"stage{stage}_{kind}l", f"residue{stage}_{kind}"
            if {near, middle} & nets or {f"l{element}", f"r{element}"} & names:
                raise ValueError(f"the netlist already holds {near}, {middle} or {element}")
            added += [f"L{element} {near} {middle} {inductance:.6g}", f"R{element} {middle} {far} {resistance:.6g}"]
    return "\n".join([lines[start], *kept, *added, lines[end]]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the extracted netlist (build/layout/gt_core.extracted.spice)")
    parser.add_argument("table", help="the solved inductance table (layout/core_inductance.csv)")
    parser.add_argument("out")
    parser.add_argument("--cell", default="gt_core")
    args = parser.parse_args()
    try:
        paths = residue(read_table(Path(args.table).read_text()))
        text = with_residue(Path(args.extracted).read_text(), paths, args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"core_residue: {error}")
    Path(args.out).write_text(f"* {args.cell}, extracted, with the emitter and collector paths of {args.table} at 42 GHz; "
                              "written by layout/core_residue.py\n" + text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
