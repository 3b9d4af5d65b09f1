# ============================================================================
# sparams.py  mixed-mode S-parameters from differential drives
# ============================================================================

from dataclasses import dataclass

import numpy as np

from meas.wrdata import MeasError, read

Z0      = 50.0                                  # single-ended ports
VECTORS = ("v(p1)", "v(p2)", "v(p3)", "v(p4)")  # inp inn outp outn

# Single-ended waves to mixed-mode waves, ports ordered d1 d2 c1 c2. Pairs
# (1, 2) and (3, 4) are the two differential ports, the odd one positive.
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)

# Open-circuit source voltages behind Z0 a side for each drive, and the
# mixed-mode column that the drive excites alone.
DRIVES = {"d1": (np.array([0.5, -0.5, 0.0, 0.0]), 0),
          "d2": (np.array([0.0, 0.0, 0.5, -0.5]), 1)}

PORTS = ("d1", "d2", "c1", "c2")


def db(value):
    return 20 * np.log10(np.abs(value))


@dataclass(frozen=True)
class MixedMode:
    """Mixed-mode S-parameters over frequency, ports ordered d1 d2 c1 c2.
    Columns that no drive excited hold NaN."""

    f: np.ndarray
    s: np.ndarray

    def column(self, port):
        index = PORTS.index(port)
        if np.isnan(self.s[:, 0, index]).any():
            raise MeasError(f"port {port} was not driven")
        return self.s[:, :, index]

    @property
    def sdd(self):
        return np.stack([self.column("d1")[:, :2],
                         self.column("d2")[:, :2]], axis=2)

    @property
    def sdd11(self):
        return self.column("d1")[:, 0]

    @property
    def sdd21(self):
        return self.column("d1")[:, 1]

    @property
    def scd21(self):
        return self.column("d1")[:, 3]


# ---------------------------------------------------------------- drives
def load(paths):
    """Mixed-mode S from files named ..._d1.dat and ..._d2.dat, one a drive.

    A drive of e volts open circuit behind Z0 sends a = e / (2 sqrt(Z0)) into
    each port, and a port at voltage v sends back b = v / sqrt(Z0) - a."""
    frequency, s = None, None
    for path in paths:
        drive = path.stem.rsplit("_", 1)[-1]
        if drive not in DRIVES:
            raise MeasError(f"{path}: no drive named {drive!r}")
        source, index = DRIVES[drive]
        f, voltage = read(path, "frequency", VECTORS, complex_values=True)
        if frequency is None:
            frequency = f
            s = np.full((len(f), 4, 4), np.nan, dtype=complex)
        elif not np.array_equal(f, frequency):
            raise MeasError(f"{path}: frequencies differ from {paths[0]}")

        incident = source / (2 * np.sqrt(Z0))
        reflected = voltage / np.sqrt(Z0) - incident
        s[:, :, index] = (reflected @ MIXED.T) / (MIXED @ incident)[index]
    if frequency is None:
        raise MeasError("no drive files")
    return MixedMode(f=frequency, s=s)
