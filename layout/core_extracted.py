#!/usr/bin/env python3
"""Magic's extraction of gt_core with the tail fingers merged back into one device per tail."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
AREAS = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def engineering(number, unit):
    """A value in the unit's common prefix, as the kit's netlists write it."""
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{number / scale:.6g}{unit}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def subcircuit_span(lines, cell):
    """Indices of the .subckt line of cell and of its .ends."""
    try:
        start = next(n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()])
        end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    except StopIteration:
        raise ValueError(f"no subcircuit {cell}") from None
    return start, end


def merged(text, cell, model, fingers):
    """The netlist with every run of `fingers` parallel fingers of `model` joined into one device with ng fingers."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, cell)

    groups, kept = defaultdict(list), []
    for line in lines[start + 1:end]:
        words = line.split()
        if words[0][0] in "Xx" and model in (word.lower() for word in words):
            index = [word.lower() for word in words].index(model)
            nets, values = words[1:index], dict(word.split("=", 1) for word in words[index + 1:])
            if len(nets) != 4 or not {"w", "l"} <= values.keys():
                raise ValueError(f"a {model} that is not drain gate source bulk with w and l: {line}")
            drain, gate, source, bulk = nets
            ends = tuple(sorted((drain, source)))
            groups[(ends, gate, bulk, value(values["l"]), value(values["w"]))].append((nets, values))
        else:
            kept.append(line)

    devices = []
    for (ends, gate, bulk, length, width), members in sorted(groups.items()):
        if len(members) % fingers and len(members) > 1:
            raise ValueError(f"{len(members)} parallel {model} between {ends[0]} and {ends[1]}, not a multiple of {fingers}")
        size = fingers if len(members) > 1 else 1
        for first in range(0, len(members), size):
            part = members[first:first + size]
            drain = part[0][0][0]
            source = ends[1] if drain == ends[0] else ends[0]
            sums = {key: 0.0 for key in AREAS}
            for nets, values in part:
                swapped = nets[0] != drain
                for key in AREAS:
                    own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                    sums[key] += value(values.get(own, "0"))
            others = "".join(f" {key}={text}" for key, text in part[0][1].items() if key.lower() not in {"w", "l", "ng", "m", *AREAS})
            devices.append(f"X{model}{len(devices)} {drain} {gate} {source} {bulk} {model} w={engineering(width * len(part), 'u')} "
                           f"l={engineering(length, 'u')} ng={len(part)} ad={engineering(sums['ad'], 'p')} as={engineering(sums['as'], 'p')} "
                           f"pd={engineering(sums['pd'], 'u')} ps={engineering(sums['ps'], 'u')}{others}")
    body = [lines[start], *devices, *kept, lines[end]]
    return "\n".join(body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("out")
    parser.add_argument("--cell", default="gt_core")
    parser.add_argument("--model", default="sg13_lv_nmos")
    parser.add_argument("--fingers", type=int, default=70, help="fingers of one drawn tail")
    args = parser.parse_args()
    try:
        text = merged(Path(args.source).read_text(), args.cell, args.model.lower(), args.fingers)
    except (OSError, ValueError) as error:
        sys.exit(f"core_extracted: {error}")
    Path(args.out).write_text(f"* {args.cell}, Magic's extraction with parallel {args.model} fingers merged; written by layout/core_extracted.py\n"
                              + text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
