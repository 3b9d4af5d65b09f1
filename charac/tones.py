# ============================================================================
# tones.py  tone phasors, intercept and oscillation frequency
# ============================================================================

import numpy as np

from charac.spice import SimError


def uniform(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.size != x.size or t.size < 16:
        raise SimError(f"{t.size} times against {x.size} values, at least 16 needed")
    if not (np.isfinite(t).all() and np.isfinite(x).all()):
        raise SimError("NaN or infinite sample")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise SimError("samples are not on a uniform rising time grid")
    return t, x, step.mean()


def phasor(t, x, freq, span=None):
    """Complex amplitude of the tone at freq, referred to sin(2 pi f t), over
    the whole cycles that fit the end of the record (or span seconds)."""
    t, x, step = uniform(t, x)
    length = t[-1] - t[0] + step if span is None else span
    samples = int(round(np.floor(length * freq + 1e-6) / freq / step))
    if samples < 8 or samples > t.size:
        raise SimError(f"record of {t.size} samples holds no whole cycle "
                       f"of {freq / 1e6:.4g} MHz")
    t, x = t[-samples:], x[-samples:]
    return 2j * np.mean(x * np.exp(-2j * np.pi * freq * t))


def intercept_dbm(p_in_dbm, fundamental, third):
    """Input intercept from one tone pair: the fundamental and the
    third-order product at the output, in any one unit."""
    if not (np.isfinite(fundamental) and np.isfinite(third)) or \
            fundamental <= 0 or third <= 0:
        raise SimError("tone amplitudes must be positive")
    if third >= fundamental:
        raise SimError("third-order product at or above the fundamental")
    return p_in_dbm + 20 * np.log10(fundamental / third) / 2


def source_dbm(emf, resistance):
    """Available power of a sine source of peak EMF behind its resistance."""
    if emf <= 0 or resistance <= 0:
        raise SimError("source EMF and resistance must be positive")
    return 10 * np.log10(emf ** 2 / (8 * resistance) / 1e-3)


def frequency(t, x, skip=0.0):
    """Mean frequency from the rising zero crossings after skip seconds,
    each placed by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.size != x.size or t.size < 3:
        raise SimError("too few samples for a frequency")
    keep = t >= skip
    if np.count_nonzero(keep) < 3:
        raise SimError(f"too few samples after {skip:.3g} s")
    t, x = t[keep], x[keep] - np.mean(x[keep])
    rising = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    if rising.size < 3:
        raise SimError(f"{rising.size} rising crossings, at least 3 needed")
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / \
        (x[rising + 1] - x[rising])
    return (rising.size - 1) / (crossings[-1] - crossings[0])
