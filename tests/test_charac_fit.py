# ============================================================================
# test_charac_fit.py  model fits, netlist reading and the worst difference
# ============================================================================

import numpy as np
import pytest

from charac import fit, netlist
from charac.model import worst_difference
from charac.spice import SimError


# ---------------------------------------------------------------- bank
def bank(off, bits):
    return {code: off + sum(bits[bit] for bit in range(4) if (code >> bit) & 1)
            for code in range(16)}


def test_bank_bits_recovered():
    off = 1e-4 + 8e-3j
    bits = [1e-5 + 1e-3j, 3e-5 + 2.1e-3j, 5e-5 + 4.3e-3j, 9e-5 + 8.2e-3j]
    found_off, found_bits, residual = fit.bank_bits(bank(off, bits))
    assert found_off == pytest.approx(off, rel=1e-9)
    for found, expected in zip(found_bits, bits):
        assert found == pytest.approx(expected, rel=1e-9)
    assert residual < 1e-12


def test_bank_bits_need_every_bit():
    values = bank(1j, [1j, 2j, 4j, 8j])
    with pytest.raises(SimError):
        fit.bank_bits({code: values[code] for code in (0, 1, 2, 3, 4, 5, 6, 7)})
    with pytest.raises(SimError):
        fit.bank_bits({code: values[code] for code in (0, 1, 2)})


# ---------------------------------------------------------------- DAC and lines
def test_dac_recovered():
    currents = {(q, c): 150e-6 + 11e-6 * q + 17e-6 * c
                for q, c in [(8, c) for c in range(16)] + [(0, 8), (15, 8)]}
    (fixed, qstep, cstep), residual = fit.dac(currents)
    assert (fixed, qstep, cstep) == pytest.approx((150e-6, 11e-6, 17e-6), rel=1e-9)
    assert residual < 1e-15


def test_dac_needs_both_codes():
    with pytest.raises(SimError):
        fit.dac({(8, c): 1e-4 + 1e-5 * c for c in range(16)})


def test_line_and_its_failures():
    slope, intercept, residual = fit.line([1, 2, 3], [5, 3, 1])
    assert (slope, intercept, residual) == pytest.approx((-2, 7, 0), abs=1e-12)
    with pytest.raises(SimError):
        fit.line([2, 2, 2], [1, 2, 3])
    with pytest.raises(SimError):
        fit.line([1, 2, 3], [1, np.nan, 3])


# ---------------------------------------------------------------- compression
@pytest.mark.parametrize("g3", [-2.0, 3.0], ids=["compressing", "expanding"])
def test_compression_recovers_sign_and_size(g3):
    g1 = 0.026
    amps = np.array([0.005, 0.01, 0.02])
    phasors = (g1 * amps + 0.75 * g3 * amps ** 3) * np.exp(0.7j)
    found_g1, found_g3 = fit.compression(amps, phasors)
    assert found_g1 == pytest.approx(g1, rel=1e-9)
    assert found_g3 == pytest.approx(g3, rel=1e-6)


def test_compression_in_any_order():
    amps = np.array([0.02, 0.005, 0.01])
    phasors = 0.03 * amps - 0.75 * 2.0 * amps ** 3
    assert fit.compression(amps, phasors)[1] == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("fault", ["nan", "repeated", "single"])
def test_compression_refuses_bad_input(fault):
    amps = np.array([0.005, 0.01, 0.02])
    phasors = 0.03 * amps + 0j
    if fault == "nan":
        phasors[1] = np.nan
    elif fault == "repeated":
        amps[2] = amps[1]
    else:
        amps, phasors = amps[:1], phasors[:1]
    with pytest.raises(SimError):
        fit.compression(amps, phasors)


def test_describing_function_of_cubic():
    assert fit.describing(lambda v: 3 * v + 5 * v ** 3, 0.2) == \
        pytest.approx(3 + 0.75 * 5 * 0.04, rel=1e-9)


def test_tanh_swing_recovered():
    conductance, negative, swing = 2e-4, 1.7e-3, 0.37
    amplitudes = np.array([0.04, 0.16, 0.32])
    targets = [fit.describing(lambda v: conductance * v
                              - negative * swing * np.tanh(v / swing), a)
               for a in amplitudes]
    found, error = fit.tanh_swing(conductance, negative, amplitudes, targets)
    assert found == pytest.approx(swing, rel=1e-3)
    assert error < 1e-4


# ---------------------------------------------------------------- worst difference
@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_either_order(order):
    model = {0: 14.0, 1: 13.0, 2: 12.0}
    reference = {0: 14.0 + order * 0.3, 1: 13.0 - order * 0.45, 2: 12.1}
    assert worst_difference(model, reference) == (1, pytest.approx(0.45))
    swapped = {0: 14.0 - order * 0.45, 1: 13.0 + order * 0.3, 2: 12.1}
    assert worst_difference(model, swapped) == (0, pytest.approx(0.45))


def test_worst_difference_refuses_missing_code():
    with pytest.raises(SimError):
        worst_difference({0: 1.0, 1: 2.0}, {0: 1.0})
    with pytest.raises(SimError):
        worst_difference({0: np.nan}, {0: 1.0})


# ---------------------------------------------------------------- netlist
COIL = """
.subckt coil a b
L1   a  mid  2.0n
R1   mid b   0.70
R2   a   b   633
.ends coil
"""


def test_coil_values():
    found = netlist.coil(COIL)
    assert (found.inductance, found.series, found.shunt) == \
        pytest.approx((2.0e-9, 0.70, 633))


def test_coil_refuses_other_topology():
    with pytest.raises(SimError):
        netlist.coil(COIL.replace("R2   a   b", "R2   a   mid"))
    with pytest.raises(SimError):
        netlist.coil(".subckt other a b\n.ends other\n")


def test_variant_keeps_blocks_and_parameters():
    top = netlist.subckts("""
.subckt tflna inp inn vdd vss wire=40f
XL1    vdd  tp   coil
XWtp   tp   vss  cparasitic c={30f + wire}
Xin    inp inn tp tn vdd vss  lna_in
Xcore  tp tn vdd vss  core
.ends tflna
""")["tflna"]
    ports, text = netlist.variant(top, "core_part", {"cparasitic", "core"})
    assert ports == ["vdd", "vss", "tp", "tn"]
    assert "c={30f + wire}" in text and "wire=40f" in text
    assert "Xcore" in text and "Xin" not in text and "XL1" not in text
    assert text.startswith(".subckt core_part vdd vss tp tn wire=40f")


# A core drawn as a hierarchy and the same core flat, as an extraction
# gives it: renumbered devices, inner nets named by their instance path.
HIERARCHY = """
.subckt core tp tn vbq vss
Xpair  tp tn vbq vss  qpair
Cw     tp tn 1f
.ends core
.subckt qpair tp tn vbq vss
XQp1   tp   bp   vss  vss npn13G2 Nx=1
XQlp1  tp   lp   vss  vss npn13G2 Nx=1
XQln1  tn   ln   vss  vss npn13G2 Nx=1
XRl    vbq  lp   vss  rppd w=0.5u l=9.8u
.ends qpair
"""
FLAT = """
.subckt core tp tn vbq vss
X7     tp   xpair_bp  vss  vss npn13g2 nx=1
X12    tp   xpair_lp  vss  vss npn13g2 nx=1
X3     tn   xpair_ln  vss  vss npn13g2 nx=1
X40    vbq__a_1t0 xpair_lp vss rppd l=9.8u w=0.5u
.ends core
"""


def test_devices_of_hierarchy_and_flat_core():
    nested = netlist.devices(netlist.subckts(HIERARCHY), "core")
    flat = netlist.devices(netlist.subckts(FLAT), "core")
    assert nested == [("xpair.xqp1", "npn13g2", ["tp", "xpair_bp", "vss", "vss"]),
                      ("xpair.xqlp1", "npn13g2", ["tp", "xpair_lp", "vss", "vss"]),
                      ("xpair.xqln1", "npn13g2", ["tn", "xpair_ln", "vss", "vss"]),
                      ("xpair.xrl", "rppd", ["vbq", "xpair_lp", "vss"])]
    assert [nodes for _, model, nodes in flat if model == "npn13g2"] == \
        [nodes for _, model, nodes in nested if model == "npn13g2"]
    assert flat[1][0] == "x12"
    with pytest.raises(SimError):
        netlist.devices(netlist.subckts(FLAT), "qpair")
