# ============================================================================
# test_charac_core.py  bank and pair taken apart from the whole core
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from charac import blocks, fit, netlist, params, spice
from charac.spice import SimError

FREQ  = 1.6e9
OMEGA = 2 * np.pi * FREQ
VT    = fit.thermal_voltage(27.0)

OFF   = 0.9e-3 + 1j * OMEGA * 1.10e-12
BITS  = [0.05e-3 + 1j * OMEGA * 0.14e-12, 0.11e-3 + 1j * OMEGA * 0.29e-12,
         0.20e-3 + 1j * OMEGA * 0.57e-12, 0.41e-3 + 1j * OMEGA * 1.15e-12]
PAIR_ZERO  = 0.3e-3 + 1j * OMEGA * 40e-15    # pair at zero current
SHARE      = 0.12
C_SLOPE    = 60e-12                          # F per A
DAC        = (150e-6, 9.8e-6, 14.7e-6)       # fixed, per Q code, per ccode

TEST_ZERO  = -0.2e-3 + 1j * OMEGA * 55e-15
TEST_SHARE = 0.09
TEST_C_SLOPE = 45e-12
LIMIT_SWING  = 0.031


def bank_value(code):
    return OFF + sum(BITS[bit] for bit in range(4) if (code >> bit) & 1)


def flat(value):
    return np.full(blocks.SWEEP[2], value, dtype=complex)


def synthetic():
    found = blocks.Blocks(f=np.linspace(*blocks.SWEEP))
    fixed, qstep, cstep = DAC
    for qcode, ccode in blocks.core_points(False):
        current = fixed + qstep * qcode + cstep * ccode
        pair = PAIR_ZERO + (-SHARE / VT + 1j * OMEGA * C_SLOPE) * current
        found.core[(0, qcode, ccode)] = flat(bank_value(ccode) + pair)
        found.pair_current[(0, qcode, ccode)] = current
    for qcode, ccode in blocks.core_points(True):
        current = 1.0e-3 + 75e-6 * ccode
        limit = 40e-6 + 15e-6 * ((ccode >> 2) & 1) + 25e-6 * ((ccode >> 3) & 1)
        pair = TEST_ZERO + (-TEST_SHARE / VT + 1j * OMEGA * TEST_C_SLOPE) * current
        found.core[(1, qcode, ccode)] = flat(bank_value(ccode) + PAIR_ZERO + pair
                                             + limit / LIMIT_SWING / 2)
        found.pair_current[(1, qcode, ccode)] = current
        found.limit_current[(1, qcode, ccode)] = limit
    return found


# ---------------------------------------------------------------- normal mode
def test_pair_taken_from_the_q_codes():
    values = params.pair(synthetic(), FREQ, VT)
    assert values["pair_share"] == pytest.approx(SHARE, rel=1e-9)
    assert values["pair_c_slope"] == pytest.approx(C_SLOPE, rel=1e-9)
    assert (values["pair_g"], values["pair_c"]) == (0.0, 0.0)
    assert (values["pair_fixed"], values["pair_qstep"], values["pair_cstep"]) == \
        pytest.approx(DAC, rel=1e-9)


def test_bank_keeps_the_pair_at_zero_current():
    values = params.tank(synthetic(), FREQ)
    off = OFF + PAIR_ZERO
    assert values["tank_g"] == pytest.approx(off.real, rel=1e-9)
    assert values["tank_c"] == pytest.approx(off.imag / OMEGA, rel=1e-9)
    for bit, value in enumerate(BITS):
        assert values[f"bit{bit}_g"] == pytest.approx(value.real, rel=1e-9)
        assert values[f"bit{bit}_c"] == pytest.approx(value.imag / OMEGA, rel=1e-9)


def test_model_sum_meets_the_core_at_every_ccode():
    found = synthetic()
    tank = params.tank(found, FREQ)
    pair = params.pair(found, FREQ, VT)
    for code in range(16):
        bits = [bit for bit in range(4) if (code >> bit) & 1]
        current = pair["pair_fixed"] + pair["pair_qstep"] * 8 + pair["pair_cstep"] * code
        g = tank["tank_g"] + sum(tank[f"bit{bit}_g"] for bit in bits) \
            - pair["pair_share"] * current / VT
        c = tank["tank_c"] + sum(tank[f"bit{bit}_c"] for bit in bits) \
            + pair["pair_c_slope"] * current
        assert g + 1j * OMEGA * c == pytest.approx(found.core[(0, 8, code)][0], rel=1e-9)


def test_pair_needs_three_q_codes():
    found = synthetic()
    for qcode in blocks.PAIR_QCODES[1:]:
        del found.core[(0, qcode, 8)]
    with pytest.raises(SimError):
        params.pair(found, FREQ, VT)


# ---------------------------------------------------------------- test mode
def test_test_line_without_bank_and_limiter():
    found = synthetic()
    banks = params.bank(found, FREQ)
    slope, g_zero, c_slope, c_zero = params.test_line(found, FREQ, LIMIT_SWING, banks)
    assert -slope * VT == pytest.approx(TEST_SHARE, rel=1e-9)
    assert g_zero == pytest.approx(TEST_ZERO.real, rel=1e-9)
    assert c_slope == pytest.approx(TEST_C_SLOPE, rel=1e-9)
    assert c_zero == pytest.approx(TEST_ZERO.imag / OMEGA, rel=1e-9)


# ---------------------------------------------------------------- limiter probes
CELLS = """
.subckt core tp tn vbq vss
X1835  tp   xpair_lp  vss  vss npn13g2 nx=1
X1836  tp   xpair_lp  vss  vss npn13g2 nx=1
X1818  tp   xpair_bp  vss  vss npn13g2 nx=1
X1832  tn   xpair_ln  vss  vss npn13g2 nx=1
X1833  tn   xpair_ln  vss  vss npn13g2 nx=1
X1826  vbq  xdac_br   vss  vss npn13g2 nx=1
.ends core
"""


def test_limiter_found_by_its_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    corner = SimpleNamespace(netlist=path)
    assert blocks.limiter_probes(corner) == [
        "@q.xpart.xcore.x1835.qnpn13g2[ic]", "@q.xpart.xcore.x1836.qnpn13g2[ic]",
        "@q.xpart.xcore.x1832.qnpn13g2[ic]", "@q.xpart.xcore.x1833.qnpn13g2[ic]"]
    path.write_text(CELLS.replace("xpair_ln", "xpair_bn"))
    with pytest.raises(SimError):
        blocks.limiter_probes(corner)


def test_core_currents_from_the_log(tmp_path):
    found = blocks.Blocks(f=np.array([]))
    start, stop, points = blocks.SWEEP
    lines = []
    for qcode, ccode in blocks.core_points(True):
        lines.append(f"coredc {qcode} {ccode} -1.1e-3 -1.3e-3 2e-5 2e-5 3e-5 3e-5")
        table = ["frequency i(vtp) i(vtp) i(vtn) i(vtn)"]
        table += [f"{f:.6e} -1e-3 2e-3 1e-3 -2e-3" for f in np.linspace(start, stop, points)]
        (tmp_path / f"core_q{qcode}_c{ccode}.dat").write_text("\n".join(table) + "\n")
    blocks.read_core(tmp_path, "\n".join(lines), True, found, limiters=4)
    assert found.limit_current[(1, 8, 5)] == pytest.approx(50e-6)
    assert found.pair_current[(1, 8, 5)] == pytest.approx(1.2e-3 - 50e-6)
    assert found.core[(1, 8, 5)][0] == pytest.approx(1e-3 - 2e-3j)
    with pytest.raises(SimError):
        blocks.read_core(tmp_path, "\n".join(lines[:-1]), True, found, limiters=4)


def test_core_nodes_flat_and_nested():
    flat = netlist.subckts(CELLS)["core"]
    nested = netlist.subckts(".subckt core tp tn vbq vss\nXpair tp tn vbq vss qpair\n"
                             ".ends core\n")["core"]
    assert blocks.core_node(flat, "xpair_lp") == "xpart.xcore.xpair_lp"
    assert blocks.core_node(nested, "xpair_bp") == "xpart.xcore.xpair.bp"
    with pytest.raises(SimError):
        blocks.core_node(nested, "xbank_g0")


# ---------------------------------------------------------------- logs
def test_singular_matrix_only_when_unrecovered():
    recovered = ("Warning: singular matrix:  check node a\n"
                 "Note: Starting dynamic gmin stepping\n"
                 "Warning: singular matrix:  check node b\n"
                 "Warning: Dynamic gmin stepping failed\n"
                 "Note: Starting source stepping\n"
                 "Note: Source stepping completed\n")
    assert spice.unrecovered(recovered) == []
    left = recovered + "Note: Starting dynamic gmin stepping\n" \
        "Warning: singular matrix:  check node c\n"
    assert spice.unrecovered(left) == ["Warning: singular matrix:  check node c"]
