# ============================================================================
# fit.py  model parameters from block admittances
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from charac.spice import SimError

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON  = 1.602176634e-19


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


# ---------------------------------------------------------------- admittances
def at(f, y, freq):
    """Complex value of y at freq, interpolated inside the sweep."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= freq <= f[-1]:
        raise SimError(f"{freq / 1e9:.4g} GHz is outside the sweep "
                       f"{f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    return complex(np.interp(freq, f, np.real(y)) +
                   1j * np.interp(freq, f, np.imag(y)))


def conductance_capacitance(y, freq):
    """A complex admittance as a conductance and a capacitance at freq."""
    if freq <= 0:
        raise SimError("frequency must be positive")
    return y.real, y.imag / (2 * np.pi * freq)


def line(x, y):
    """Slope and intercept of a least-squares line, and the largest
    residual. Needs two distinct x values."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or np.unique(x).size < 2:
        raise SimError("a line needs two distinct points")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise SimError("NaN or infinite point")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept, float(np.max(np.abs(y - (slope * x + intercept))))


# ---------------------------------------------------------------- bank
def bank_bits(values):
    """Value with every bit off and what each of the 4 bits adds, from a
    value per ccode (ccode -> complex), by least squares."""
    codes = sorted(values)
    if len(codes) < 5:
        raise SimError(f"{len(codes)} bank codes, at least 5 needed")
    rows = np.array([[1.0] + [(code >> bit) & 1 for bit in range(4)]
                     for code in codes])
    if np.linalg.matrix_rank(rows) < 5:
        raise SimError("the bank codes do not set every bit on and off")
    target = np.array([values[code] for code in codes])
    solution = np.linalg.lstsq(rows, np.column_stack([target.real, target.imag]),
                               rcond=None)[0]
    fitted = solution[:, 0] + 1j * solution[:, 1]
    residual = np.max(np.abs(rows @ fitted - target))
    return fitted[0], fitted[1:], residual


# ---------------------------------------------------------------- DAC
def dac(currents):
    """Pair current a side as fixed + qstep qcode + cstep ccode, from
    currents keyed by (qcode, ccode)."""
    keys = sorted(currents)
    rows = np.array([[1.0, q, c] for q, c in keys])
    if np.linalg.matrix_rank(rows) < 3:
        raise SimError("the DAC points do not move qcode and ccode apart")
    target = np.array([currents[key] for key in keys])
    solution = np.linalg.lstsq(rows, target, rcond=None)[0]
    residual = np.max(np.abs(rows @ solution - target))
    return solution, residual


# ---------------------------------------------------------------- compression
def compression(amps, phasors):
    """Linear and third-order coefficients of a memoryless stage,
    i = g1 v + g3 v^3 (+ g5 v^5), from the fundamental current at each
    sine amplitude of v. The fundamental is taken in the phase of the
    smallest drive's."""
    amps = np.asarray(amps, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if amps.size != phasors.size or amps.size < 2:
        raise SimError("compression needs at least two amplitudes")
    if not (np.isfinite(amps).all() and np.isfinite(phasors).all()):
        raise SimError("NaN or infinite amplitude or current")
    if np.any(amps <= 0) or np.unique(amps).size != amps.size:
        raise SimError("amplitudes must be positive and distinct")
    order = np.argsort(amps)
    amps, phasors = amps[order], phasors[order]
    if abs(phasors[0]) == 0:
        raise SimError("no fundamental at the smallest amplitude")
    ratio = np.real(phasors * abs(phasors[0]) / phasors[0]) / amps
    columns = [np.ones_like(amps), 0.75 * amps ** 2, 0.625 * amps ** 4]
    matrix = np.column_stack(columns[:min(amps.size, 3)])
    coefficients = np.linalg.lstsq(matrix, ratio, rcond=None)[0]
    return float(coefficients[0]), float(coefficients[1])


def describing(function, amplitude, points=256):
    """Fundamental in-phase gain of a memoryless function for a sine of
    the given amplitude: (2/A) mean(f(A sin) sin)."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    drive = amplitude * np.sin(phase)
    return 2 * np.mean(function(drive) * np.sin(phase)) / amplitude


def tanh_swing(conductance, negative, amplitudes, targets):
    """Swing of the pair's tanh, i = conductance v - negative s tanh(v/s),
    that best meets the in-phase conductance at each differential
    amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if negative <= 0:
        raise SimError("the pair shows no negative conductance")

    def error(log_swing):
        swing = np.exp(log_swing)
        model = [describing(lambda v: conductance * v
                            - negative * swing * np.tanh(v / swing), a)
                 for a in amplitudes]
        return (np.array(model) - targets) / negative

    found = least_squares(error, x0=[np.log(np.max(amplitudes))],
                          bounds=([np.log(1e-3)], [np.log(100.0)]))
    if not found.success:
        raise SimError("the pair's swing fit did not converge")
    return float(np.exp(found.x[0])), float(np.max(np.abs(found.fun)))
