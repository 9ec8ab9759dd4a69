# ============================================================================
# wrdata.py  Reader for ngspice wrdata and key files
# ============================================================================

from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A figure that cannot be measured from the given data."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_keys(path):
    """A file of 'name = number' lines, as ngspice's echo writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return values
