# ============================================================================
# wrdata.py  reader for ngspice wrdata files
# ============================================================================

import sys
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """A bench file or a measurement that cannot give a figure."""


def read(path, scale, vectors, complex_values=False):
    """Return the scale and an (n, vectors) array from a file written with
    wr_singlescale and wr_vecnames. A complex vector takes two columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None

    # header
    width = 2 if complex_values else 1
    expected = [scale] + [name for name in vectors for _ in range(width)]
    header = lines[0].split() if lines else []
    if header != expected:
        raise MeasError(f"{path}: header '{' '.join(header)}', "
                        f"expected '{' '.join(expected)}'")

    # rows
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise MeasError(f"{path}:{number}: {len(fields)} columns, "
                            f"expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number") from None
        numbers.append(number)

    # sanity
    if len(rows) < 3:
        raise MeasError(f"{path}: {len(rows)} data rows, at least 3 needed")
    data = np.array(rows)
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = numbers[int(np.argmin(finite))]
        raise MeasError(f"{path}:{number}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasError(f"{path}: {scale} does not increase from row to row")

    if complex_values:
        return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], data[:, 1:]


def read_values(path, names):
    """Positive named values that a deck wrote, one 'name value' a line,
    each of names exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in names or fields[0] in values:
            raise MeasError(f"{path}:{number}: '{line.strip()}' is not one "
                            f"of {', '.join(names)} with a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in names if not (np.isfinite(values[name]) and values[name] > 0)]
    if bad:
        raise MeasError(f"{path}: {', '.join(bad)} not a positive number")
    return values


def emit(label, compute, errors=(MeasError,)):
    """Print the figures that compute returns, one 'name = number' a line,
    or the error under label; return the exit status."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasError(f"{name} is {value}")
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
