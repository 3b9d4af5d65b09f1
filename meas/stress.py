# ============================================================================
# stress.py  device stress, DAC headroom and tank swing
# ============================================================================

import numpy as np

from meas.peak import vertex
from meas.wrdata import MeasError


def top(t, v):
    """Largest value of a sampled wave, taken at the top of the parabola
    through the largest sample and its neighbours.

    A crest sampled 23 times a cycle reads up to 0.9 % low without the
    parabola. Where the wave is not smooth at the sample scale the parabola
    can overshoot, which errs towards more stress and less headroom."""
    k = int(np.argmax(v))
    if 0 < k < v.size - 1:
        return float(max(vertex(t[k - 1:k + 2], v[k - 1:k + 2])[1], v[k]))
    return float(v[k])


# ---------------------------------------------------------------- stress
def across(t, terminals):
    """Largest voltage between any two of the terminals at any instant.

    terminals holds one column a terminal. A grounded terminal (a body at
    vss) must be given as a column of zeros."""
    t = np.asarray(t, dtype=float)
    terminals = np.asarray(terminals, dtype=float)
    if terminals.ndim != 2 or terminals.shape[1] < 2 or terminals.shape[0] != t.size:
        raise MeasError("at least two terminals, each as long as the time, are needed")
    return top(t, terminals.max(axis=1) - terminals.min(axis=1))


def headroom(t, supply, drains):
    """Least voltage from the supply down to any drain at any instant."""
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    drains = np.asarray(drains, dtype=float)
    if drains.ndim != 2 or drains.shape[1] < 1 or \
            not drains.shape[0] == supply.size == t.size:
        raise MeasError("drains must be one column a copy, as long as the supply")
    return -top(t, (drains - supply[:, None]).max(axis=1))


# ---------------------------------------------------------------- swing
def swing(t, v, span):
    """Settled and largest swing of one node about its mean.

    The mean is taken over the last span of the record, where the swing is
    settled. The settled swing is the largest deviation from it inside that
    span, and the largest swing the largest over the whole record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[-1] - t[0] < span:
        raise MeasError(f"record shorter than {span * 1e9:.0f} ns")
    last = t >= t[-1] - span
    mean = np.trapezoid(v[last], t[last]) / (t[last][-1] - t[last][0])
    deviation = np.abs(v - mean)
    return top(t[last], deviation[last]), top(t, deviation)
