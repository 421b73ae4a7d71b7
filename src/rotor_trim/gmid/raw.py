"""ngspice binary raw files"""

from __future__ import annotations

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path: Path) -> dict[str, np.ndarray]:
    """The real vectors of the one plot in an ngspice binary raw file, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"can't read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not an ngspice binary raw file (no Binary: line)")

    # Header
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise RawError(f"{path}: expected real data, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if count != len(names):
        raise RawError(f"{path}: header names {len(names)} variables but counts {count}")

    # Values, one row a point
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
