# ============================================================================
# peak.py  resonance peak, band and loaded Q
# ============================================================================

from dataclasses import dataclass

import numpy as np

from meas.wrdata import MeasError

# Band edges are taken at half power, so f0 / bandwidth is the loaded Q of
# a resonator exactly.
HALF_POWER_DB = 10 * np.log10(2)


@dataclass(frozen=True)
class Peak:
    f0: float
    db: float
    f_low: float
    f_high: float

    @property
    def q(self):
        return self.f0 / (self.f_high - self.f_low)


def vertex(x, y):
    """Top of the parabola through three points, kept inside them."""
    scale = x[2] - x[0]
    a, b, c = np.polyfit((x - x[1]) / scale, y, 2)
    if a >= 0:
        return x[1], y[1]
    u = np.clip(-b / (2 * a), (x[0] - x[1]) / scale, (x[2] - x[1]) / scale)
    return x[1] + u * scale, c + u * (b + a * u)


# ---------------------------------------------------------------- peak search
def find(f, response_db):
    f = np.asarray(f, dtype=float)
    response_db = np.asarray(response_db, dtype=float)
    if f.ndim != 1 or f.size != response_db.size or f.size < 3:
        raise MeasError(f"{f.size} frequencies against {response_db.size} "
                        f"responses, at least 3 of each needed")

    # A descending sweep would swap the band edges and give a negative Q.
    if np.any(np.diff(f) <= 0):
        raise MeasError("frequencies must rise strictly through the sweep")

    top = int(np.argmax(response_db))
    if top == 0 or top == len(f) - 1:
        raise MeasError(f"peak at the sweep edge ({f[top] / 1e9:.4g} GHz)")
    f0, peak_db = vertex(f[top - 1:top + 2], response_db[top - 1:top + 2])

    # band edges
    level = peak_db - HALF_POWER_DB
    lower = np.flatnonzero(response_db[:top] < level)
    upper = np.flatnonzero(response_db[top + 1:] < level)
    if lower.size == 0 or upper.size == 0:
        side = "below" if lower.size == 0 else "above"
        raise MeasError(f"the -3 dB band does not close {side} "
                        f"{f0 / 1e9:.4g} GHz inside the sweep")
    i = lower[-1]
    j = top + 1 + upper[0]
    f_low = np.interp(level, response_db[i:i + 2], f[i:i + 2])
    f_high = np.interp(level, response_db[[j, j - 1]], f[[j, j - 1]])

    return Peak(f0=float(f0), db=float(peak_db),
                f_low=float(f_low), f_high=float(f_high))
