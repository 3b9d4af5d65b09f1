# ============================================================================
# sparams.py  four-port and mixed-mode S-parameters from benches
# ============================================================================

from dataclasses import dataclass

import numpy as np
import skrf

from meas.wrdata import MeasError, read

Z0       = 50.0                                  # single-ended ports
Z0_MIXED = np.array([100.0, 100.0, 25.0, 25.0])  # d1 d2 c1 c2
VECTORS  = ("v(p1)", "v(p2)", "v(p3)", "v(p4)")  # inp inn outp outn


def db(value):
    return 20 * np.log10(np.abs(value))


@dataclass(frozen=True)
class MixedMode:
    """Mixed-mode S-parameters over frequency, ports ordered d1 d2 c1 c2."""

    f: np.ndarray
    s: np.ndarray

    @property
    def sdd(self):
        return self.s[:, :2, :2]

    @property
    def sdd11(self):
        return self.s[:, 0, 0]

    @property
    def sdd21(self):
        return self.s[:, 1, 0]

    @property
    def scd21(self):
        return self.s[:, 3, 0]


# ---------------------------------------------------------------- single-ended
def single_ended(paths):
    """Four-port network from the files of excitations 1 to 4, in order."""
    if len(paths) != 4:
        raise MeasError(f"{len(paths)} excitation files, 4 needed")

    # Column k of S comes from excitation k: a source of 1 V open circuit
    # behind Z0 sends a = 1/(2 sqrt(Z0)), so S_ik = 2 v_i - delta_ik.
    data = [read(path, "frequency", VECTORS, complex_values=True)
            for path in paths]
    frequency = data[0][0]
    for path, (f, _) in zip(paths[1:], data[1:]):
        if not np.array_equal(f, frequency):
            raise MeasError(f"{path}: frequencies differ from {paths[0]}")

    s = np.stack([2 * voltage - np.eye(4)[k]
                  for k, (_, voltage) in enumerate(data)], axis=2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=Z0)


# ---------------------------------------------------------------- mixed mode
def mixed_mode(network):
    """Pairs (1, 2) and (3, 4) become differential ports 1 and 2."""
    # se2gmm pairs neighbouring ports (0, 1) and (2, 3), with the even port
    # as the positive leg, and orders the result d1 d2 c1 c2.
    mixed = network.copy()
    mixed.se2gmm(p=2, z0_mm=Z0_MIXED)
    return MixedMode(f=mixed.f.copy(), s=mixed.s.copy())


def load(paths):
    return mixed_mode(single_ended(paths))
