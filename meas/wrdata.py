# ============================================================================
# wrdata.py  reader for ngspice wrdata files
# ============================================================================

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
