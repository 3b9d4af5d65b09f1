# ============================================================================
# stability.py  Edwards-Sinsky mu of a two-port
# ============================================================================

import numpy as np

from meas.wrdata import MeasError


def mu(s):
    """Load-side mu of (..., 2, 2) S-parameters, above 1 when stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                      + np.abs(s12 * s21))


def mu_min(f, s, lo, hi):
    """Lowest mu in [lo, hi] and its frequency. The sweep must span the range."""
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise MeasError(f"sweep {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz does "
                        f"not span {lo / 1e9:.4g} to {hi / 1e9:.4g} GHz")
    inside = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    values = mu(s[inside])
    worst = int(np.argmin(values))
    return float(values[worst]), float(f[inside][worst])
