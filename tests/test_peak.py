# ============================================================================
# test_peak.py  peak finder, loaded Q and band coverage
# ============================================================================

import numpy as np
import pytest

from meas import peak
from meas.coverage import coverage
from meas.sparams import db
from meas.wrdata import MeasError

# parallel RLC tank
R = 200.0
L = 2e-9
C = 4e-12
F0 = 1 / (2 * np.pi * np.sqrt(L * C))
Q = R * np.sqrt(C / L)


def impedance(f):
    omega = 2 * np.pi * f
    return 1 / (1 / R + 1j * omega * C + 1 / (1j * omega * L))


# ---------------------------------------------------------------- peak
@pytest.mark.parametrize("f", [np.linspace(1e9, 3e9, 401),
                               np.geomspace(1e9, 3e9, 233)],
                         ids=["linear", "log"])
def test_parallel_rlc(f):
    top = peak.find(f, db(impedance(f)))
    assert top.f0 == pytest.approx(F0, rel=5e-3)
    assert top.f_high - top.f_low == pytest.approx(F0 / Q, rel=5e-3)
    assert top.q == pytest.approx(Q, rel=5e-3)
    assert top.db == pytest.approx(db(R), abs=0.01)
    assert top.f_low < F0 < top.f_high


def test_peak_off_grid_point():
    f = np.linspace(1e9, 3e9, 41)
    top = peak.find(f, db(impedance(f)))
    assert np.min(np.abs(f - F0)) > 10e6
    assert top.f0 == pytest.approx(F0, rel=5e-3)


@pytest.mark.parametrize("order", ["descending", "shuffled", "repeated"])
def test_peak_refuses_unsorted_sweep(order):
    f = np.linspace(1e9, 3e9, 401)
    response = db(impedance(f))
    if order == "descending":
        f, response = f[::-1], response[::-1]
    elif order == "shuffled":
        swap = np.arange(f.size)
        swap[[100, 300]] = swap[[300, 100]]
        f, response = f[swap], response[swap]
    else:
        f = np.concatenate([f[:200], f[199:400]])
    with pytest.raises(MeasError, match="rise strictly"):
        peak.find(f, response)


def test_peak_mismatched_lengths():
    f = np.linspace(1e9, 3e9, 401)
    with pytest.raises(MeasError, match="responses"):
        peak.find(f, db(impedance(f))[:-1])


def test_peak_at_sweep_edge():
    f = np.linspace(1e9, 0.9 * F0, 101)
    with pytest.raises(MeasError, match="sweep edge"):
        peak.find(f, db(impedance(f)))


@pytest.mark.parametrize("start, stop, side", [(0.97, 1.5, "below"),
                                               (0.7, 1.03, "above")])
def test_band_not_closed(start, stop, side):
    f = np.linspace(start * F0, stop * F0, 201)
    with pytest.raises(MeasError, match=f"does not close {side}"):
        peak.find(f, db(impedance(f)))


# ---------------------------------------------------------------- coverage
BANDS = [(1.40e9, 1.60e9), (1.55e9, 1.70e9), (1.58e9, 1.62e9),
         (1.80e9, 2.00e9), (2.10e9, 2.20e9)]


def test_coverage_union():
    assert coverage(BANDS, 1.45e9, 1.95e9) == pytest.approx(80.0)
    assert coverage(BANDS[::-1], 1.45e9, 1.95e9) == pytest.approx(80.0)


def test_coverage_full_and_none():
    assert coverage([(1.4e9, 1.7e9), (1.7e9, 2.0e9)], 1.45e9, 1.95e9) == \
        pytest.approx(100.0)
    assert coverage([(1.0e9, 1.2e9)], 1.45e9, 1.95e9) == 0.0
    with pytest.raises(MeasError):
        coverage([], 1.45e9, 1.95e9)
