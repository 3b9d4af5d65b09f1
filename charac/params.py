# ============================================================================
# params.py  model card values from the characterised blocks
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from charac import fit
from charac.spice import SimError

LIMIT_PASSES = 4


def omega(freq):
    return 2 * np.pi * freq


def split(name, y, freq):
    """A complex admittance a side as NAME_g and NAME_c."""
    g, c = fit.conductance_capacitance(y, freq)
    return {f"{name}_g": g, f"{name}_c": c}


# ---------------------------------------------------------------- core
# The core is characterised whole. The pair's line comes from the Q codes at
# ccode 8, where the bank stands still, and the bank is what remains of the
# core at each ccode once the pair's current-dependent part is taken off.
# The core's admittance cannot tell the pair's loss at zero current from the
# bank's, so the line's intercept stays with the bank and pair_g and pair_c
# are zero.
def pair_slope(blocks, freq):
    """Conductance and capacitance slopes of the core against the pair's
    current a side, normal mode, ccode 8."""
    keys = [key for key in blocks.core if key[0] == 0 and key[2] == 8]
    if len(keys) < 3:
        raise SimError(f"{len(keys)} Q codes at ccode 8, at least 3 needed")
    current = np.array([blocks.pair_current[key] for key in keys])
    y = np.array([fit.at(blocks.f, blocks.core[key], freq) for key in keys])
    g_slope, _, _ = fit.line(current, y.real)
    c_slope, _, _ = fit.line(current, y.imag / omega(freq))
    return g_slope, c_slope


def bank(blocks, freq):
    """The core's admittance at each ccode with the pair's current-dependent
    part taken off, normal mode, Q code 8."""
    g_slope, c_slope = pair_slope(blocks, freq)
    slope = g_slope + 1j * omega(freq) * c_slope
    return {key[2]: fit.at(blocks.f, blocks.core[key], freq)
            - slope * blocks.pair_current[key]
            for key in blocks.core if key[0] == 0 and key[1] == 8}


def tank(blocks, freq):
    off, bits, _ = fit.bank_bits(bank(blocks, freq))
    values = {"tank_g": off.real, "tank_c": off.imag / omega(freq)}
    for bit, y in enumerate(bits):
        values[f"bit{bit}_g"] = y.real
        values[f"bit{bit}_c"] = y.imag / omega(freq)
    return values


def stages(blocks, freq):
    y = {key: fit.at(blocks.f, value, freq) for key, value in blocks.input.items()}
    values = {}
    values.update(split("in_pad", 2 * y[(0, "y11")], freq))
    values.update(split("in_feedback", 2 * y[(0, "y12")], freq))
    gm = 2 * y[(0, "y21")]
    values["in_gm"], values["in_gm_c"] = gm.real, gm.imag / omega(freq)
    values.update(split("in_tank", 2 * y[(0, "y22")], freq))
    pad_test = 2 * y[(1, "y11")]
    tank_test = 2 * y[(1, "y22")]
    values["in_pad_g_test"], values["in_pad_c_test"] = \
        fit.conductance_capacitance(pad_test, freq)
    values["in_tank_g_test"], values["in_tank_c_test"] = \
        fit.conductance_capacitance(tank_test, freq)

    # lna_out: each tank side drives the opposite output
    y = {key: fit.at(blocks.f, value, freq) for key, value in blocks.output.items()}
    tap = abs(y["tap"])
    if not 0 < tap < 1:
        raise SimError(f"tap ratio {tap:.3g} is not between 0 and 1")
    values.update(split("out_tank", 2 * y["y11"], freq))
    values.update(split("out_reverse", -2 * y["y12"], freq))
    forward = -2 * y["y21"] / tap
    values["out_tap"] = tap
    values["out_gm"], values["out_gm_c"] = forward.real, forward.imag / omega(freq)
    load = 2 * y["y22"]
    if load.real <= 0:
        raise SimError("output admittance has no positive conductance")
    values["out_load"] = 1 / load.real
    values["out_load_c"] = load.imag / omega(freq)
    return values


def test_line(blocks, freq, limit_swing, banks):
    """Test-mode pair conductance and capacitance against its current a
    side, from the core with the bank and the limiter's small-signal
    conductance taken off."""
    keys = [key for key in blocks.core if key[0] == 1]
    if len(keys) < 2:
        raise SimError(f"{len(keys)} core points in test mode")
    current = np.array([blocks.pair_current[key] for key in keys])
    y = np.array([fit.at(blocks.f, blocks.core[key], freq) - banks[key[2]]
                  for key in keys])
    g = y.real - np.array([blocks.limit_current[key] for key in keys]) / limit_swing / 2
    g_slope, g_zero, _ = fit.line(current, g)
    c_slope, c_zero, _ = fit.line(current, y.imag / omega(freq))
    return g_slope, g_zero, c_slope, c_zero


def pair(blocks, freq, vt):
    slope, c_slope = pair_slope(blocks, freq)
    if slope >= 0:
        raise SimError("pair conductance does not fall with its current")
    normal = {key[1:]: value for key, value in blocks.pair_current.items()
              if key[0] == 0}
    (fixed, qstep, cstep), _ = fit.dac(normal)
    return {"pair_share": -slope * vt, "pair_g": 0.0, "pair_c": 0.0,
            "pair_c_slope": c_slope, "pair_fixed": fixed, "pair_qstep": qstep,
            "pair_cstep": cstep}


# ---------------------------------------------------------------- large signal
def stage_distortion(blocks, values):
    """Third-order terms of both stages at the sine frequency."""
    amps, phasors = zip(*blocks.input_sine)
    _, in_gm3 = fit.compression(amps, phasors)

    # The output current refers to the base, tap times the tank swing.
    tap = values["out_tap"]
    amps, phasors = zip(*blocks.output_sine)
    _, out_gm3 = fit.compression(np.array(amps) * tap, -np.array(phasors))
    return {"in_gm3": in_gm3, "out_gm3": out_gm3}


def pair_swing(blocks, vt):
    """The pair's tanh swing from the core's sine runs at ccode 8, where the
    bank's conductance stays linear under the pair's compressing one."""
    freq = blocks.sine_freq
    small = pair(blocks, freq, vt)
    current = blocks.pair_current[(0, 8, 8)]
    negative = small["pair_share"] * current / vt
    linear = bank(blocks, freq)[8].real
    amps, phasors = zip(*blocks.core_sine[(0, 8)])
    differential = 2 * np.array(amps)
    targets = np.real(np.array(phasors)) / differential
    swing, _ = fit.tanh_swing(linear, negative, differential, targets)
    return {"pair_swing": swing}


def test_mode(blocks, freq, vt):
    """Pair at its test current with the limiter, fitted to the small-signal
    runs of every ccode and the sine runs of the codes that have them."""
    keys = sorted(key for key in blocks.core if key[0] == 1)
    codes = np.array([key[2] for key in keys])
    current = np.array([blocks.pair_current[key] for key in keys])
    cstep, fixed, _ = fit.line(codes, current)

    # limiter idle current against ccode bits 2 and 3
    limit = np.array([blocks.limit_current[key] for key in keys])
    rows = np.column_stack([np.ones_like(codes), (codes >> 2) & 1, (codes >> 3) & 1])
    idle = np.linalg.lstsq(rows, limit, rcond=None)[0]
    values = {"pair_test": fixed, "pair_test_cstep": cstep,
              "limit_current": idle[0], "limit_bit2": idle[1], "limit_bit3": idle[2]}

    sine_codes = sorted(code for test, code in blocks.core_sine if test == 1)
    if not sine_codes:
        raise SimError("no test-mode sine runs")
    banks = bank(blocks, freq)
    if blocks.sine_freq != freq:
        raise SimError("test-mode fit and sine runs at different frequencies")
    limit_swing = vt / 0.9
    swing = 0.3
    for _ in range(LIMIT_PASSES):
        slope, g_zero, c_slope, c_zero = test_line(blocks, freq, limit_swing, banks)
        share = -slope * vt
        limit_swing, swing = limiter(blocks, vt, share, g_zero, values,
                                     sine_codes, limit_swing, swing, banks)
    values.update({"test_share": share, "test_g": g_zero, "test_c": c_zero,
                   "test_c_slope": c_slope, "test_swing": swing,
                   "limit_swing": limit_swing})
    values["test_c_swing"] = swing_capacitance(blocks, values, sine_codes, banks)
    return values


def limiter(blocks, vt, share, g_zero, values, codes, limit_swing, swing, banks):
    """Limiter swing and pair tanh swing that meet the test-mode sine runs,
    with the bank's linear conductance taken off."""
    cases = []
    for code in codes:
        current = values["pair_test"] + values["pair_test_cstep"] * code
        idle = values["limit_current"] + ((code >> 2) & 1) * values["limit_bit2"] \
            + ((code >> 3) & 1) * values["limit_bit3"]
        for amp, phasor in blocks.core_sine[(1, code)]:
            cases.append((current, idle, amp,
                          phasor.real / (2 * amp) - banks[code].real))

    def error(logs):
        limit_s, pair_s = np.exp(logs)
        found = []
        for current, idle, amp, target in cases:
            negative = share * current / vt - g_zero

            # a side: the pair's differential branch plus its limiter
            def side(v):
                return -negative * pair_s * np.tanh(2 * v / pair_s) \
                    + idle * (np.exp(np.clip(v / limit_s, -50, 50)) - 1)
            found.append((fit.describing(side, amp) / 2 - target) / abs(target))
        return np.array(found)

    result = least_squares(error, x0=np.log([limit_swing, swing]),
                           bounds=(np.log([1e-3, 1e-3]), np.log([1.0, 100.0])))
    if not result.success:
        raise SimError("the limiter fit did not converge")
    return tuple(float(value) for value in np.exp(result.x))


def swing_capacitance(blocks, values, codes, banks):
    """Cubic charge term of the test-mode pair, from the sine runs'
    susceptance above the bank's and the small-signal capacitance."""
    freq = blocks.sine_freq
    rows, targets = [], []
    for code in codes:
        current = values["pair_test"] + values["pair_test_cstep"] * code
        small = values["test_c"] + values["test_c_slope"] * current \
            + banks[code].imag / omega(freq)
        for amp, phasor in blocks.core_sine[(1, code)]:
            differential = 2 * amp
            capacitance = phasor.imag / differential / omega(freq)
            rows.append(differential ** 2 / 4)
            targets.append(capacitance - small)
    rows, targets = np.array(rows), np.array(targets)
    return float(np.dot(rows, targets) / np.dot(rows, rows))


# ---------------------------------------------------------------- card
def card(blocks, coil, freq, vt, large=None, test=None):
    values = {"coil_inductance": coil.inductance, "coil_series": coil.series,
              "coil_shunt": coil.shunt}
    values.update(tank(blocks, freq))
    values.update(stages(blocks, freq))
    values.update(pair(blocks, freq, vt))
    values.update(large or {})
    values.update(test or {})
    for name, value in values.items():
        if not np.isfinite(value):
            raise SimError(f"model parameter {name} is {value}")
    return values
