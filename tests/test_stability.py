# ============================================================================
# test_stability.py  Edwards-Sinsky mu
# ============================================================================

import numpy as np
import pytest

from meas import stability
from meas.wrdata import MeasError


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_mu_by_hand():
    # delta = 0.05, |S22 - delta conj(S11)| = 0.475, |S12 S21| = 0.2
    assert stability.mu(two_port(0.5, 0.1, 2, 0.5)) == pytest.approx(0.75 / 0.675)


def test_mu_unilateral_is_one_over_s22():
    # load-side mu, so S22 and not S11 sets it
    s = two_port(0.5 * np.exp(1j), 0, 3, 0.2j)
    assert stability.mu(s) == pytest.approx(5.0)


def test_mu_complex_against_formula():
    s11, s12, s21, s22 = 0.3 - 0.4j, 0.05 + 0.02j, 1.5 - 2j, -0.2 + 0.6j
    delta = s11 * s22 - s12 * s21
    value = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11))
                                   + abs(s12 * s21))
    assert stability.mu(two_port(s11, s12, s21, s22)) == pytest.approx(value)


def test_mu_min_in_range():
    f = np.linspace(1e9, 10e9, 10)
    s22 = np.array([0.1, 0.2, 0.9, 0.3, 0.95, 0.2, 0.1, 0.1, 0.1, 0.1])
    s = np.array([two_port(0, 0, 2, value) for value in s22])
    assert stability.mu_min(f, s, 1e9, 10e9) == pytest.approx((1 / 0.95, 5e9))
    assert stability.mu_min(f, s, 1e9, 4e9) == pytest.approx((1 / 0.9, 3e9))
    with pytest.raises(MeasError, match="does not span"):
        stability.mu_min(f, s, 0.1e9, 10e9)
