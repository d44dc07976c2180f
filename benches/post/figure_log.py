"""Figures printed as 'name = value', one a line, as the post scripts and benches write them."""
import os
import re
import sys
from pathlib import Path


def read_figures(path, names):
    """Every line must be a figure, and each of `names` must be among them."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"{path} line {number}: not a figure: '{line}'")
        values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def bench_file(given, default_name):
    """The file named on the command line, or default_name in the bench's run folder."""
    return Path(given) if given else Path(os.environ.get("SIGNOFF_DIR", ".")) / default_name


def print_figures(tool, compute):
    """Print the figures that compute() returns, one a line; a missing or garbled input exits 1 with its reason."""
    try:
        result = compute()
    except (OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
