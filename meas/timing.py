# ============================================================================
# timing.py  edges, settling, envelope and tone fits
# ============================================================================

import numpy as np

from meas.peak import vertex
from meas.wrdata import MeasError

ENVELOPE_FLOOR = 1e-9   # V, -180 dBV
TAIL           = 8      # periods that give the final one


# ---------------------------------------------------------------- edges
def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, interpolated linearly."""
    below = v < threshold
    i = np.flatnonzero(below[:-1] & ~below[1:])
    return t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def settling(edges, t_ref, tolerance=3e-3, tail=TAIL):
    """Settling instant and final period of the edges after t_ref.

    The final period is the mean of the last tail periods. The record is
    settled from the end of the last period that is off by more than
    tolerance (relative), or from t_ref when no period is off."""
    edges = edges[edges > t_ref]
    periods = np.diff(edges)
    if periods.size < 2 * tail:
        raise MeasError(f"{periods.size} periods after "
                        f"{t_ref * 1e9:.4g} ns, at least {2 * tail} needed")

    final = periods[-tail:].mean()
    off = np.flatnonzero(np.abs(periods - final) > tolerance * final)
    if off.size == 0:
        return t_ref, final
    if off[-1] >= periods.size - tail:
        raise MeasError(f"period not settled within {tolerance:.2%} "
                        f"by the end of the record")
    return edges[off[-1] + 1], final


def trapezoidal_frequency(frequency, t, start, stop):
    """Frequency of an LC oscillation that the trapezoidal rule, stepping at
    the time points t, shows as frequency over start to stop.

    Each step h advances the simulated phase by 2 atan(w h / 2) rather than
    w h, so the simulated oscillation runs slow by about (w h)^2 / 12."""
    points = t[(t >= start) & (t <= stop)]
    steps = np.diff(points)
    if steps.size < 2:
        raise MeasError(f"{steps.size} time steps from {start * 1e9:.4g} "
                        f"to {stop * 1e9:.4g} ns")
    phase = 2 * np.pi * frequency * steps.sum()
    if np.pi * frequency * steps.max() >= 0.5:
        raise MeasError(f"steps up to {steps.max() * 1e12:.3g} ps are too "
                        f"coarse for {frequency / 1e9:.4g} GHz")

    # the simulated phase grows with w, so Newton's method from w converges
    omega = 2 * np.pi * frequency
    for _ in range(20):
        error = np.sum(2 * np.arctan(omega * steps / 2)) - phase
        slope = np.sum(steps / (1 + (omega * steps / 2) ** 2))
        omega -= error / slope
        if abs(error) < 1e-12 * phase:
            return omega / (2 * np.pi)
    raise MeasError("the trapezoidal correction did not converge")


# ---------------------------------------------------------------- envelope
def envelope(t, v):
    """Peak of |v| in every whole half cycle of a sine about zero."""
    positive = v >= 0
    starts = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    times, peaks = [], []
    for start, stop in zip(starts[:-1], starts[1:]):
        k = start + int(np.argmax(np.abs(v[start:stop])))
        if start < k < stop - 1:
            when, height = vertex(t[k - 1:k + 2], np.abs(v[k - 1:k + 2]))
        else:
            when, height = t[k], abs(v[k])
        times.append(when)
        peaks.append(height)
    if len(peaks) < 2:
        raise MeasError("fewer than two half cycles in the record")
    return np.array(times), np.array(peaks)


def decay_db(t, v, start, stop):
    """Envelope fall in dB from start to stop, interpolated in dB."""
    times, peaks = envelope(t, v)
    if start < times[0] or stop > t[-1]:
        raise MeasError(f"envelope spans {times[0] * 1e9:.4g} to "
                        f"{times[-1] * 1e9:.4g} ns, not {start * 1e9:.4g} to "
                        f"{stop * 1e9:.4g} ns")

    # A tank that rings down to a residue of a few uV stops crossing zero, so
    # the envelope ends early. The largest |v| over the last cycle before
    # stop bounds it there.
    if stop > times[-1]:
        cycle = 2 * np.median(np.diff(times))
        tail = np.abs(v[(t >= max(times[-1], stop - cycle)) & (t <= stop)])
        residue = max(tail.max(initial=0.0), abs(np.interp(stop, t, v)))
        times, peaks = np.append(times, stop), np.append(peaks, residue)

    # A tank that has rung down to exactly zero must still give a finite
    # figure, so the envelope is floored far below any simulated swing.
    levels = np.interp([start, stop], times,
                       20 * np.log10(np.maximum(peaks, ENVELOPE_FLOOR)))
    return float(levels[0] - levels[1])


def held(t, v, start, stop):
    """Mean envelope from start to stop, and the largest relative
    deviation of a half-cycle peak from that mean."""
    times, peaks = envelope(t, v)
    inside = peaks[(times > start) & (times <= stop)]
    if inside.size < 2:
        raise MeasError(f"fewer than two half cycles from {start * 1e9:.4g} "
                        f"to {stop * 1e9:.4g} ns")
    mean = inside.mean()
    if mean <= 0:
        return 0.0, np.inf
    return float(mean), float(np.abs(inside - mean).max() / mean)


def held_period(t, v, start, stop):
    """Oscillation period from the half cycles between start and stop."""
    times, _ = envelope(t, v)
    inside = times[(times > start) & (times <= stop)]
    if inside.size < 3:
        raise MeasError(f"fewer than three half cycles from {start * 1e9:.4g} "
                        f"to {stop * 1e9:.4g} ns")
    return float(2 * np.median(np.diff(inside)))


def oscillating_part(t, v, period, points=64):
    """v less its slow part, the mean over one period about each instant.

    After the oscillation stops, a differential tank relaxes through a slow
    tail of a few uV, which would otherwise read as the envelope. Within half
    a period of either end of the record no mean can be taken, so the part
    returned there is NaN."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    step = period / points
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2 * points:
        raise MeasError(f"record of {(t[-1] - t[0]) * 1e9:.4g} ns is under two "
                        f"periods of {period * 1e9:.4g} ns")
    means = np.convolve(np.interp(grid, t, v), np.ones(points) / points, mode="valid")
    centres = grid[:means.size] + (points - 1) * step / 2
    slow = np.interp(t, centres, means, left=np.nan, right=np.nan)
    return v - slow


def recovery(t, v, start, level, band_db):
    """Time after start from which every half-cycle peak of v stays within
    band_db of level, interpolated in dB between the last peak outside the
    band and the first one inside."""
    times, peaks = envelope(t, v)
    after = times > start
    times, peaks = times[after], peaks[after]
    if times.size < 2:
        raise MeasError(f"fewer than two half cycles after {start * 1e9:.4g} ns")
    off = np.abs(20 * np.log10(np.maximum(peaks, ENVELOPE_FLOOR) / level))
    outside = np.flatnonzero(off > band_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasError(f"envelope not within {band_db:g} dB of "
                        f"{level * 1e3:.4g} mV by the end of the record")
    share = (off[last] - band_db) / (off[last] - off[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


# ---------------------------------------------------------------- tone fit
def tone(t, v, freq, start, stop=None):
    """Phasor A of v = |A| cos(2 pi freq t + angle A) + offset, fitted over
    the whole cycles from start to stop, or to the end of the record."""
    end = t[-1] if stop is None else stop
    cycles = int(np.floor((end - start) * freq))
    if start < t[0] or end > t[-1] or cycles < 1:
        raise MeasError(f"no whole cycle of {freq / 1e9:.4g} GHz between "
                        f"{start * 1e9:.4g} and {end * 1e9:.4g} ns in the record")

    # Each sample is weighted by its share of time, because transient steps
    # are uneven. A pure tone is then fitted exactly at any step size.
    stop = start + cycles / freq
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    steps = np.diff(times)
    weights = np.sqrt(np.concatenate([steps, [0]]) + np.concatenate([[0], steps]))
    phase = 2 * np.pi * freq * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(times.size)])
    (a, b, _), *_ = np.linalg.lstsq(basis * weights[:, None], values * weights,
                                    rcond=None)
    return complex(a, -b)
