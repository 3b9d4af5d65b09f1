# ============================================================================
# test_stress.py  terminal stress, DAC headroom and tank swing
# ============================================================================

import numpy as np
import pytest

from meas import stress
from meas.wrdata import MeasError
from synth import time_grid

FTANK = 1.7e9


# ---------------------------------------------------------------- top
def test_top_between_samples():
    # 2.14 GHz at 20 ps is 23 samples a cycle. With the crest halfway between
    # two samples the largest sample reads 5.4 mV low.
    t = np.arange(12) * 20e-12
    v = 1.2 + 0.6 * np.cos(2 * np.pi * 2.14e9 * (t - 110e-12))
    assert v.max() < 1.8 - 5e-3
    assert stress.top(t, v) == pytest.approx(1.8, abs=2e-4)


def test_top_at_record_end():
    t = np.linspace(0, 1, 11)
    assert stress.top(t, t) == 1.0
    assert stress.top(t, -t) == 0.0


# ---------------------------------------------------------------- across
def switch_terminals(drain_peak, source_peak, t):
    """Drain and source swinging about 1.2 V in antiphase, gate at 0.2 V and
    body at zero. The drain reaches 1.2 + drain_peak and the source
    1.2 + source_peak."""
    phase = 2 * np.pi * FTANK * t
    drain = 1.2 + drain_peak * np.sin(phase)
    source = 1.2 - source_peak * np.sin(phase)
    gate = np.full_like(t, 0.2)
    return np.column_stack([drain, source, gate, np.zeros_like(t)])


@pytest.mark.parametrize("drain, source", [(0.5, 0.3), (0.3, 0.5)])
def test_across_picks_the_worst_pair(drain, source):
    t = np.linspace(0, 10 / FTANK, 2001)
    # the body at zero sees the highest node, 1.2 V plus the larger peak
    assert stress.across(t, switch_terminals(drain, source, t)) == \
        pytest.approx(1.2 + max(drain, source), abs=1e-4)


def test_across_drain_to_source():
    # With the body and gate close to the nodes the worst pair is drain to
    # source, twice the swing when the two move in antiphase.
    t = np.linspace(0, 10 / FTANK, 2001)
    phase = 2 * np.pi * FTANK * t
    terminals = np.column_stack([0.4 * np.sin(phase), -0.4 * np.sin(phase),
                                 np.full_like(t, 0.1), np.zeros_like(t)])
    assert stress.across(t, terminals) == pytest.approx(0.8, abs=1e-4)
    assert stress.across(t, terminals[:, ::-1]) == pytest.approx(0.8, abs=1e-4)


def test_across_needs_two_terminals():
    t = np.arange(10.0)
    with pytest.raises(MeasError):
        stress.across(t, np.zeros((10, 1)))
    with pytest.raises(MeasError):
        stress.across(t, np.zeros(10))
    with pytest.raises(MeasError):
        stress.across(t, np.zeros((9, 3)))


# ---------------------------------------------------------------- headroom
@pytest.mark.parametrize("order", [1, -1])
def test_headroom_least_copy_and_instant(order):
    t = np.linspace(0, 100e-9, 1001)
    supply = np.full_like(t, 1.08)
    # one copy's drain rises 0.11 V for about 1 ns at 50 ns, the other 0.05 V
    # at 20 ns
    bump = np.exp(-((t - 50e-9) / 0.5e-9) ** 2)
    rising = 0.90 + 0.11 * bump
    other = 0.90 + 0.05 * np.exp(-((t - 20e-9) / 0.5e-9) ** 2)
    drains = np.column_stack([other, rising][::order])
    assert stress.headroom(t, supply, drains) == pytest.approx(0.07, abs=1e-4)


def test_headroom_follows_the_supply():
    # The supply sags 0.1 V over a drain that holds at 0.95 V.
    t = np.linspace(0, 10e-9, 101)
    supply = 1.2 - 0.1 * np.exp(-((t - 5e-9) / 1e-9) ** 2)
    drains = np.full((t.size, 3), 0.95)
    assert stress.headroom(t, supply, drains) == pytest.approx(0.15, abs=1e-4)


def test_headroom_shapes():
    t = np.arange(10.0)
    with pytest.raises(MeasError):
        stress.headroom(t, np.ones(10), np.ones((9, 2)))
    with pytest.raises(MeasError):
        stress.headroom(t, np.ones(10), np.ones(10))


# ---------------------------------------------------------------- swing
def test_swing_settled_and_largest():
    t = time_grid(200e-9)
    # 600 mV overshoot at 40 ns, then 180 mV
    amplitude = 0.18 + 0.42 * np.exp(-((t - 40e-9) / 10e-9) ** 2)
    v = 1.19 + amplitude * np.sin(2 * np.pi * FTANK * t)
    settled, largest = stress.swing(t, v, 50e-9)
    assert settled == pytest.approx(0.18, rel=2e-3)
    assert largest == pytest.approx(0.60, rel=5e-3)


def test_swing_uneven_side():
    # Uneven peaks: the side rises 250 mV and falls 150 mV about its mean.
    t = time_grid(100e-9)
    phase = 2 * np.pi * FTANK * t
    v = 1.2 + 0.2 * np.sin(phase) - 0.05 * np.cos(2 * phase)
    settled, _ = stress.swing(t, v, 50e-9)
    assert settled == pytest.approx(0.25, rel=5e-3)


def test_swing_short_record():
    t = time_grid(40e-9)
    with pytest.raises(MeasError, match="shorter"):
        stress.swing(t, np.sin(2 * np.pi * FTANK * t), 50e-9)
