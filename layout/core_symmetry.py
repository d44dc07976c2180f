#!/usr/bin/env python3
"""Extracted capacitance of the three stages' collector, base and coil-port nets, and the spread of each group."""
import argparse
import os
import sys
from pathlib import Path

from core_extracted import logical_lines, value

GROUPS = {"c": ("C1", "C2", "C3"), "b": ("B1", "B2", "B3"), "p": ("P1", "P2", "P3")}
GROUNDS = ("VSS", "0", "GND")


def capacitors(text, cell):
    """[(net, net, farads)] of the cell's capacitors."""
    lines = logical_lines(text)
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            return found
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"a capacitor without two nets and a value: {line}")
            found.append((words[1], words[2], value(words[3])))
    raise ValueError(f"the subcircuit {cell} has no .ends")


def loads(found, nets):
    """{net: (farads to ground, farads in all)}. A net that no capacitor touches has not been extracted."""
    result = {}
    for net in nets:
        touching = [(a if b.upper() == net.upper() else b, farads) for a, b, farads in found
                    if net.upper() in (a.upper(), b.upper()) and a.upper() != b.upper()]
        if not touching:
            raise ValueError(f"no capacitor touches {net}")
        result[net] = (sum(farads for other, farads in touching if other.upper() in GROUNDS), sum(farads for _, farads in touching))
    return result


def spread(values):
    """Largest minus smallest, in percent of the mean."""
    mean = sum(values) / len(values)
    return 100.0 * (max(values) - min(values)) / mean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default="gt_core")
    args = parser.parse_args()
    if not args.netlist:
        sys.exit("core_symmetry: no netlist given and SIGNOFF_NETLIST is not set")
    try:
        found = capacitors(Path(args.netlist).read_text(), args.cell)
        for group, nets in GROUPS.items():
            each = loads(found, nets)
            for net, (ground, total) in each.items():
                print(f"{net.lower()}_ground_ff = {ground * 1e15:.4f}")
                print(f"{net.lower()}_total_ff = {total * 1e15:.4f}")
            print(f"{group}_ground_spread_pct = {spread([ground for ground, _ in each.values()]):.4f}")
            print(f"{group}_spread_pct = {spread([total for _, total in each.values()]):.4f}")
    except (OSError, ValueError, ZeroDivisionError) as error:
        sys.exit(f"core_symmetry: {error}")


if __name__ == "__main__":
    main()
