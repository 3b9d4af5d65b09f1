# ============================================================================
# test_timing.py  edges, settling, ringdown and tone fit
# ============================================================================

import numpy as np
import pytest

from meas import timing
from meas.wrdata import MeasError
from synth import clock, time_grid

FTANK = 1.7e9


# ---------------------------------------------------------------- edges
def test_rising_edges_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 2.0])
    assert timing.rising_edges(t, v, 0.25) == pytest.approx([0.25, 4.125])


# Periods step from 12 ns to 10 ns at the edge and creep to 9.4 ns with
# 10 ps of jitter. The last one off by more than 0.3 % is the 9.45 ns period.
BEFORE  = [12e-9] * 6
AFTER   = [10e-9, 9.6e-9, 9.45e-9, 9.42e-9, 9.41e-9] + [9.39e-9, 9.41e-9] * 10
EDGE    = 70e-9


def clock_wave(periods):
    edges, times, levels = clock(periods, start=2e-9)
    t = time_grid(edges[-1] + 5e-9, times)
    return edges, t, np.interp(t, times, levels)


def test_settling_of_stepped_clock():
    edges, t, v = clock_wave(BEFORE + AFTER)
    found = timing.rising_edges(t, v, 0.6)
    assert found == pytest.approx(edges, abs=1e-15)

    settled, period = timing.settling(found, EDGE)
    assert EDGE == pytest.approx(edges[6] - 4e-9)
    assert settled == pytest.approx(edges[9], abs=1e-15)
    assert period == pytest.approx(9.4e-9, rel=1e-9)


def test_clock_that_never_settles():
    _, t, v = clock_wave(BEFORE + list(np.linspace(10e-9, 9e-9, 25)))
    with pytest.raises(MeasError, match="not settled"):
        timing.settling(timing.rising_edges(t, v, 0.6), EDGE)


def test_too_few_edges():
    _, t, v = clock_wave(BEFORE + AFTER[:8])
    with pytest.raises(MeasError, match="periods after"):
        timing.settling(timing.rising_edges(t, v, 0.6), EDGE)


# ---------------------------------------------------------------- trapezoidal rule
def trapezoidal_lc(frequency, steps):
    """An ideal LC oscillation stepped by the trapezoidal rule, and the
    frequency of its upward zero crossings."""
    omega = 2 * np.pi * frequency
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    state = np.array([0.0, omega])
    t, x = [0.0], [0.0]
    for h in steps:
        step = np.linalg.solve(np.eye(2) - h / 2 * system,
                               np.eye(2) + h / 2 * system)
        state = step @ state
        t.append(t[-1] + h)
        x.append(state[0])
    t, x = np.array(t), np.array(x)
    crossings = timing.rising_edges(t, x, 0.0)
    return t, crossings, (len(crossings) - 1) / (crossings[-1] - crossings[0])


@pytest.mark.parametrize("steps", [np.full(6000, 20e-12),
                                   np.random.default_rng(3).uniform(5e-12, 25e-12, 6000)])
def test_trapezoidal_frequency_known_answer(steps):
    t, crossings, seen = trapezoidal_lc(2.2e9, steps)
    assert seen < 2.2e9 * 0.998
    found = timing.trapezoidal_frequency(seen, t, crossings[0], crossings[-1])
    assert found == pytest.approx(2.2e9, rel=2e-5)


def test_trapezoidal_frequency_refuses_coarse_steps():
    t = np.arange(0, 10e-9, 200e-12)
    with pytest.raises(MeasError, match="too coarse"):
        timing.trapezoidal_frequency(2.2e9, t, 0, 10e-9)
    with pytest.raises(MeasError, match="time steps"):
        timing.trapezoidal_frequency(2.2e9, t, 1e-9, 1.1e-9)


# ---------------------------------------------------------------- ringdown
def ringdown(t, edge, tau, amplitude=0.4):
    decay = np.where(t < edge, 1.0, np.exp(-(t - edge) / tau))
    return amplitude * decay * np.sin(2 * np.pi * FTANK * t + 0.3)


def test_envelope_and_decay():
    edge, tau = 20e-9, 10e-9
    t = time_grid(100e-9)
    v = ringdown(t, edge, tau)

    times, peaks = timing.envelope(t, v)
    assert np.diff(times).mean() == pytest.approx(0.5 / FTANK, rel=1e-3)
    late = times > edge + 1e-9
    assert peaks[late] == pytest.approx(
        0.4 * np.exp(-(times[late] - edge) / tau), rel=2e-3)

    decay = timing.decay_db(t, v, edge + 5e-9, edge + 55e-9)
    assert decay == pytest.approx(20 * np.log10(np.e) * 50e-9 / tau, abs=0.05)


def test_decay_to_exact_zero():
    # After 20 ns the solver prints exact zeros between specks of -1 pV, so
    # some half cycles peak at exactly zero.
    t = np.linspace(0, 120e-9, 24001)
    edge = 30e-9
    v = ringdown(t, edge, 4e-9)
    tail = t > edge + 20e-9
    v[tail] = np.where((np.arange(tail.sum()) // 10) % 2, -1e-12, 0.0)
    decay = timing.decay_db(t, v, edge + 5e-9, edge + 55e-9)
    assert np.isfinite(decay)
    assert decay > 150


@pytest.mark.parametrize("residue", [1e-6, -1e-6])
def test_decay_to_dc_residue(residue):
    # After about 15 ns the ringing is under a 1 uV residue and stops crossing
    # zero. The level at the end is then the residue, 68.6 dB under 2.7 mV.
    t = time_grid(120e-9)
    edge = 30e-9
    v = ringdown(t, edge, 1e-9) + residue
    times, _ = timing.envelope(t, v)
    assert times[-1] < edge + 20e-9
    decay = timing.decay_db(t, v, edge + 5e-9, edge + 55e-9)
    assert decay == pytest.approx(20 * np.log10(0.4 * np.exp(-5) / 1e-6), abs=0.3)


def test_oscillating_part():
    # A sine on a slow exponential comes back as the sine, within half a
    # period of neither end.
    t = time_grid(60e-9)
    sine = 0.1 * np.sin(2 * np.pi * FTANK * t)
    part = timing.oscillating_part(t, sine + 0.02 * np.exp(-t / 20e-9), 1 / FTANK)
    inside = np.isfinite(part)
    assert not inside[0] and not inside[-1]
    assert inside[(t > 1 / FTANK) & (t < t[-1] - 1 / FTANK)].all()
    assert np.abs(part[inside] - sine[inside]).max() < 1e-3


def test_oscillating_part_short_record():
    t = time_grid(0.5e-9)
    with pytest.raises(MeasError, match="under two periods"):
        timing.oscillating_part(t, np.sin(2 * np.pi * FTANK * t), 1 / FTANK)


def test_held_period():
    t = time_grid(60e-9)
    v = ringdown(t, 40e-9, 5e-9)
    assert timing.held_period(t, v, 20e-9, 40e-9) == pytest.approx(1 / FTANK, rel=2e-3)
    with pytest.raises(MeasError, match="fewer than three"):
        timing.held_period(t, v, 20e-9, 20.3e-9)


def test_decay_outside_record():
    t = time_grid(50e-9)
    with pytest.raises(MeasError, match="envelope spans"):
        timing.decay_db(t, ringdown(t, 20e-9, 10e-9), 25e-9, 75e-9)


# ---------------------------------------------------------------- tone
@pytest.mark.parametrize("t", [time_grid(40e-9, seed=3),
                               np.arange(0, 40e-9, 60e-12)],
                         ids=["uneven", "coarse"])
def test_tone_amplitude_and_phase(t):
    phase = 2 * np.pi * FTANK * t
    v = (0.25 * np.cos(phase + 0.7) + 0.03 * np.cos(2 * phase - 1.0)
         + 0.5 + 0.2 * np.exp(-t / 1e-9))
    fitted = timing.tone(t, v, FTANK, 10e-9)
    assert abs(fitted) == pytest.approx(0.25, rel=2e-4)
    assert np.angle(fitted) == pytest.approx(0.7, abs=1e-3)


def test_tone_without_whole_cycle():
    t = time_grid(10e-9)
    with pytest.raises(MeasError, match="no whole cycle"):
        timing.tone(t, np.sin(2 * np.pi * FTANK * t), FTANK, 9.9e-9)


# ---------------------------------------------------------------- held envelope
def test_held_settled():
    t = time_grid(100e-9)
    v = 0.3 * (1 + 0.02 * np.sin(2 * np.pi * 50e6 * t)) * np.sin(2 * np.pi * FTANK * t)
    level, spread = timing.held(t, v, 60e-9, 80e-9)
    assert level == pytest.approx(0.3, rel=5e-3)
    assert spread == pytest.approx(0.02, abs=2e-3)


@pytest.mark.parametrize("rate", [1 / 40e-9, -1 / 40e-9], ids=["growing", "falling"])
def test_held_drifting(rate):
    # e^(rate t) over 20 ns strays about 25 % from its mean either way
    t = time_grid(100e-9)
    v = 0.1 * np.exp(rate * (t - 70e-9)) * np.sin(2 * np.pi * FTANK * t)
    _, spread = timing.held(t, v, 60e-9, 80e-9)
    times = np.linspace(60e-9, 80e-9, 2001)
    expected = np.exp(rate * (times - 70e-9))
    assert spread == pytest.approx(np.abs(expected / expected.mean() - 1).max(), abs=0.01)
    assert spread > 0.2


def test_held_empty_window():
    t = time_grid(50e-9)
    with pytest.raises(MeasError, match="fewer than two"):
        timing.held(t, np.sin(2 * np.pi * FTANK * t), 60e-9, 80e-9)


# ---------------------------------------------------------------- recovery
BAND_LOW  = 1 - 10 ** (-1 / 20)   # 0.109 below
BAND_HIGH = 10 ** (1 / 20) - 1    # 0.122 above


@pytest.mark.parametrize("start, sign, expected", [
    (0.5, -1, np.log(0.5 / BAND_LOW)),       # gain creeps up from 6 dB low
    (1.0, 1, np.log(1.0 / BAND_HIGH))],      # gain falls from 6 dB high
    ids=["from below", "from above"])
def test_recovery_known_time(start, sign, expected):
    edge, tau = 40e-9, 10e-9
    t = time_grid(150e-9)
    gain = 1 + sign * start * np.exp(-np.maximum(t - edge, 0) / tau)
    v = 0.02 * gain * np.cos(2 * np.pi * FTANK * t)
    recovered = timing.recovery(t, v, edge, 0.02, 1.0)
    assert recovered == pytest.approx(expected * tau, abs=0.2e-9)


def test_recovery_after_held_oscillation():
    # A 300 mV oscillation at another frequency stops dead at the edge, so
    # the tone is within its band from the first half cycle after it.
    edge = 50e-9
    t = time_grid(120e-9)
    held = 0.3 * (t < edge) * np.sin(2 * np.pi * 1.8e9 * t)
    v = held + 0.02 * np.cos(2 * np.pi * FTANK * t)
    assert timing.recovery(t, v, edge, 0.02, 1.0) < 0.5 / FTANK
    assert timing.recovery(t, v, 20e-9, 0.02, 1.0) > 29e-9


def test_recovery_not_by_the_end():
    t = time_grid(100e-9)
    v = 0.02 * (1 - 0.5 * np.exp(-t / 200e-9)) * np.cos(2 * np.pi * FTANK * t)
    with pytest.raises(MeasError, match="by the end of the record"):
        timing.recovery(t, v, 10e-9, 0.02, 1.0)


def test_tone_window_inside_record():
    t = time_grid(40e-9)
    phase = 2 * np.pi * FTANK * t
    v = np.where(t < 20e-9, 0.1, 0.3) * np.cos(phase)
    assert abs(timing.tone(t, v, FTANK, 2e-9, 18e-9)) == pytest.approx(0.1, rel=1e-3)
    assert abs(timing.tone(t, v, FTANK, 22e-9)) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(MeasError, match="no whole cycle"):
        timing.tone(t, v, FTANK, 2e-9, 41e-9)
