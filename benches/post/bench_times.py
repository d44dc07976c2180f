#!/usr/bin/env python3
"""Wall time of every bench run in a signoff output folder, from its deck and log files."""
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def runs(folder):
    """(bench, point, wall seconds, analysis seconds or None) for each run folder under spec/."""
    found = []
    for deck in sorted(Path(folder).glob("spec/*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise ValueError(f"{deck.parent}: no run.log")
        wall = log.stat().st_mtime - deck.stat().st_mtime
        match = ANALYSIS.search(log.read_text(errors="replace"))
        found.append((deck.parent.parent.name, deck.parent.name, wall, float(match[1]) if match else None))
    if not found:
        raise ValueError(f"{folder}: no bench runs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/goringtripler")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'point':<28} {'wall s':>8} {'analysis s':>11}")
    for bench, point, wall, analysis in sorted(found, key=lambda row: -row[2]):
        print(f"{bench:<16} {point:<28} {wall:8.1f} {analysis if analysis is not None else '':>11}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
