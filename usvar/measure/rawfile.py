"""Real vectors of one plot from an ngspice binary raw file."""

from pathlib import Path

import numpy as np

from usvar.measure.records import MeasurementError


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section (an ngspice raw file written by 'write' is expected)")
    try:
        header = data[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: the header is not text") from None

    fields, names, in_variables = {}, [], False
    for line in header.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, text = line.partition(":")
            fields[key.strip().lower()] = text.strip()

    if "complex" in fields.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex vectors are not read here")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or count == 0 or points == 0:
        raise MeasurementError(f"{path}: {len(names)} variables listed where the header gives {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data where {8 * count * points} were expected")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index].copy())
    return vectors
