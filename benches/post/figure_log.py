"""Figures printed as 'name = value', one a line, as the post scripts and benches write them."""
import re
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
