# ============================================================================
# test_charac_tones.py  tone phasors, intercept and oscillation frequency
# ============================================================================

import numpy as np
import pytest

from charac import tones
from charac.spice import SimError

F = 1.6e9


def grid(cycles=20, steps=64, freq=F):
    return np.arange(cycles * steps) / (steps * freq)


# ---------------------------------------------------------------- phasor
def test_phasor_sine_and_cosine():
    t = grid()
    x = 0.3 * np.sin(2 * np.pi * F * t) - 0.1 * np.cos(2 * np.pi * F * t) + 0.5
    value = tones.phasor(t, x, F)
    assert value.real == pytest.approx(0.3, abs=1e-9)
    assert value.imag == pytest.approx(-0.1, abs=1e-9)


def test_phasor_ignores_other_tone():
    t = grid(cycles=160)
    x = np.sin(2 * np.pi * F * t) + np.sin(2 * np.pi * 1.01 * F * t)
    assert abs(tones.phasor(t, x, 1.01 * F, span=100 / F)) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("fault", ["nan", "uneven", "short"])
def test_phasor_refuses_bad_record(fault):
    t = grid()
    x = np.sin(2 * np.pi * F * t)
    if fault == "nan":
        x[5] = np.nan
    elif fault == "uneven":
        t[5] += 0.3 * (t[1] - t[0])
    else:
        t, x = t[:8], x[:8]
    with pytest.raises(SimError):
        tones.phasor(t, x, F)


# ---------------------------------------------------------------- intercept
def test_source_power():
    # 2 V peak behind 100 ohm gives 5 mW into a matched load
    assert tones.source_dbm(2.0, 100.0) == pytest.approx(10 * np.log10(5), abs=1e-9)


def test_intercept_of_cubic_stage():
    """Two tones through y = a x + b x^3: the intercept amplitude is
    sqrt(4 a / (3 |b|)) at the input."""
    a, b = 4.0, -300.0
    amplitude = 2e-3
    spacing = 10e6
    f1, f2 = 160 * spacing, 161 * spacing
    t = np.arange(64 * 161) / (64 * f2)
    x = amplitude * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
    y = a * x + b * x ** 3
    window = 1 / spacing
    fundamental = np.mean([abs(tones.phasor(t, y, f, window)) for f in (f1, f2)])
    third = np.mean([abs(tones.phasor(t, y, f, window))
                     for f in (2 * f1 - f2, 2 * f2 - f1)])
    found = tones.intercept_dbm(0.0, fundamental, third)
    expected = 20 * np.log10(np.sqrt(4 * a / (3 * abs(b))) / amplitude)
    assert found == pytest.approx(expected, abs=0.05)


def test_intercept_refuses_swapped_tones():
    with pytest.raises(SimError):
        tones.intercept_dbm(-40, 1e-6, 1e-3)
    with pytest.raises(SimError):
        tones.intercept_dbm(-40, 1e-3, 0.0)


# ---------------------------------------------------------------- frequency
def test_frequency_of_sine():
    t = np.arange(20000) * 7e-12
    x = 0.2 * np.sin(2 * np.pi * 1.5432e9 * t + 0.4)
    assert tones.frequency(t, x, skip=10e-9) == pytest.approx(1.5432e9, rel=1e-5)


def test_frequency_refuses_flat_record():
    t = np.arange(1000) * 1e-11
    with pytest.raises(SimError):
        tones.frequency(t, np.zeros_like(t))
