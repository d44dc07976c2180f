#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys

LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+): (?P<body>.*)$")
PAIR = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")


class RecordError(Exception):
    pass


def parse_figures(text, bench):
    """Return {corner: {figure: text}} from the lines that signoff sim prints.

    A figure printed more than once shows as a range (a..b), so values stay text here and
    only the figures that go into a table must be numbers.
    """
    corners = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for item in match["body"].split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise RecordError(f"{match['corner']}: cannot read '{item}'")
            figures[pair["name"]] = pair["value"]
        corners[match["corner"]] = figures
    return corners


def number(corner, name, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{corner}: {name} is not a number ({text})") from None
    if not math.isfinite(value):
        raise RecordError(f"{corner}: {name} is {text}")
    return value


def render_table(corners, order, names):
    missing = [c for c in order if c not in corners]
    if missing:
        raise RecordError("no figures for " + ", ".join(missing))
    for corner in order:
        absent = [n for n in names if n not in corners[corner]]
        if absent:
            raise RecordError(f"{corner}: missing " + ", ".join(absent))
    lines = ["| Figure | " + " | ".join(order) + " |",
             "|---|" + "---|" * len(order)]
    for name in names:
        cells = [f"{number(c, name, corners[c][name]):.4g}" for c in order]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_section(doc, marker, body):
    begin = f"<!-- {marker} begin -->"
    end = f"<!-- {marker} end -->"
    start = doc.find(begin)
    stop = doc.find(end)
    if start < 0 or stop < start:
        raise RecordError(f"markers for '{marker}' not found in the document")
    return doc[:start + len(begin)] + "\n" + body + "\n" + doc[stop:]


def run_signoff(config, bench, order, out):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(order), "-j", "2", "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RecordError(f"signoff sim exited with {result.returncode}")
    return result.stdout


def main(argv=None, bench="detector", names=(), marker="detector corners", doc="doc/blocks/gt_detector.md",
         corners="tt,ss_cold,ss_hot,ff_cold,ff_hot"):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/goringtripler.toml")
    parser.add_argument("--bench", default=bench)
    parser.add_argument("--corners", default=corners)
    parser.add_argument("--figures", default=",".join(names))
    parser.add_argument("--doc", default=doc)
    parser.add_argument("--marker", default=marker)
    parser.add_argument("--out", default=None)
    parser.add_argument("--log", default=None, help="read a saved signoff sim log instead of running it")
    args = parser.parse_args(argv)

    order = [c for c in args.corners.split(",") if c]
    figure_names = [n for n in args.figures.split(",") if n]
    if not figure_names:
        raise RecordError("no figures named")
    if args.log:
        with open(args.log) as handle:
            text = handle.read()
    else:
        text = run_signoff(args.config, args.bench, order, args.out or f"build/record/{args.bench}")

    table = render_table(parse_figures(text, args.bench), order, figure_names)
    with open(args.doc) as handle:
        content = handle.read()
    with open(args.doc, "w") as handle:
        handle.write(replace_section(content, args.marker, table))
    print(table)
    return 0


DETECTOR_FIGURES = ("trip_mv", "vt_mv", "trip_error_pct", "trip_error_pct_105_95", "trip_error_pct_95_105",
                    "balance_v", "det_tau_ns", "det_settle_ns", "det_rep_settle_fall_ns", "det_rep_settle_rise_ns")

if __name__ == "__main__":
    try:
        sys.exit(main(names=DETECTOR_FIGURES))
    except (RecordError, OSError) as error:
        print(f"detector_record: {error}", file=sys.stderr)
        sys.exit(1)
