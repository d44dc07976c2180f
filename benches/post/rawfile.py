"""Reader for ngspice raw files of real (transient) data, binary or ascii."""
from pathlib import Path

import numpy as np


def read(path):
    """{vector name in lower case: numpy array}; raises ValueError on anything it cannot read exactly."""
    data = Path(path).read_bytes()
    marker_binary, marker_ascii = b"Binary:\n", b"Values:\n"
    if marker_binary in data:
        head, body = data.split(marker_binary, 1)
        binary = True
    elif marker_ascii in data:
        head, body = data.split(marker_ascii, 1)
        binary = False
    else:
        raise ValueError(f"{path}: no Binary: or Values: section")
    header = head.decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if in_variables:
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"{path}: garbled variable line '{line}'")
            names.append(words[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data, a transient raw file was expected")
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    if binary:
        if len(body) < 8 * count * points:
            raise ValueError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = []
        for line in body.decode("ascii", errors="replace").split("\n"):
            words = line.split()
            if not words:
                continue
            numbers.append(float(words[-1]))
        if len(numbers) != count * points:
            raise ValueError(f"{path}: {len(numbers)} values, {count * points} expected")
        values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: data holds nan or inf")
    return {name: values[:, k].copy() for k, name in enumerate(names)}
