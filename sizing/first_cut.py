# ============================================================================
# first_cut.py  first-cut device sizes from the budgets
# ============================================================================
"""Print the first-cut sizes and check them against cells/.

Run as `python3 sizing/first_cut.py` (table) or `--check` (exit 1 when a
cell holds another value). Some inputs come from simulation rather than from
a formula, and are marked as such: the pair's start current I_start, read
from the Q sweep of the tune bench, and the mirror trim of the reference
diodes.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
VT    = 0.025852            # kT/q at 27 C
CAREA = 1.5e-15             # cap_cmim, F per um^2
RSH   = 257.0               # rppd, ohm per square as simulated
REND  = 70.0                # rppd, ohm um for both heads
RSH_HIGH  = 1480.0          # rhigh, ohm per square as simulated
REND_HIGH = 150.0           # rhigh, ohm um for both heads

# ---------------------------------------------------------------- budgets
L_SIDE      = 2.0e-9        # coil a side
LSB_SIDE    = 0.28e-12      # one bank step a side
OFF_SHARE   = 0.07          # off-state share of a unit's capacitance
GM_IN_SIDE  = 33e-3         # lna_in transconductance a side
N_IN        = 6             # lna_in instances a side (balance)
I_IN        = 0.30e-3       # per lna_in instance, Nx=4
GM_RE_OUT   = 0.7           # lna_out degeneration
N_OUT       = 9             # lna_out instances a side (balance)
I_OUT       = 0.28e-3       # per lna_out instance, Nx=1
R_LOAD      = 50.0          # back-termination
RS          = 50.0          # source a side
FEEDBACK_A  = 8.0           # tank-to-base gain that the match assumes
F_LOW       = 1.45e9
TAP_RATIO   = 0.7           # tank swing into lna_out
C_TAP       = 0.40e-12      # series tap MIM
C_IN_OUT    = 0.05e-12      # lna_out input capacitance
N_PAIR      = 4             # pair instances a side
MIRROR      = 10            # lna_out instance over its reference current

K_COUPLE    = 0.5           # pair coupling ratio, set by the test-mode settling
C_BASE      = 25e-15        # pair base node a side, junctions and wiring

# simulated inputs
UNIT_W       = 16.0         # um, one DAC unit at L = 0.5 um
UNIT_SIDE    = 9.8e-6       # one DAC unit, gdac copy of 20 uA scaled by 4.9/10, into a 1:1 reference
I_START      = {0: 81, 8: 101, 15: 133.5}   # start current in units, tt, normal mode, 1/Q of the Q sweep taken to zero
CODE15_SHARE = 0.42         # code 15 over I_start at ccode 8, from gain at slow_cold against noise at fast_hot
NORMAL_STEP  = 1.5          # units a ccode step in both modes, code 15 at 0.37 and 0.39 I_start at ccode 0 and 15
TEST_CCODE0  = 81           # test-mode units at ccode 0, from the test-mode transients at slow_cold and fast_hot
TEST_STEP    = 6            # more units a ccode step in test mode, from the same transients (slow_cold ccode 15 start)
IREF_FAST    = 22e-6 * (85 + 273.15) / (27 + 273.15) / 20e-6   # DAC scale at fast_hot against tt
RPPD_FAST    = 0.90         # rppd at res bcs against typical
R_SWITCH     = 100.0        # feedback switch on-resistance, 20 um PMOS at tt
MIRROR_TRIM  = 0.70         # lna_out ratio lost to re, ideality and mirror error, from the op


def rppd_length(ohms, width_um):
    return (ohms * width_um - REND) / RSH


def rhigh_length(ohms, width_um):
    return (ohms * width_um - REND_HIGH) / RSH_HIGH


def mim_side(farads):
    return math.sqrt(farads / CAREA)


def sizes():
    npn1 = tables.npn("tt")
    out = []

    # tank and bank
    c_high = 1 / ((2 * math.pi * 1.95e9) ** 2 * L_SIDE)
    c_low  = 1 / ((2 * math.pi * 1.45e9) ** 2 * L_SIDE)
    unit = LSB_SIDE / (1 - OFF_SHARE)
    out.append(("capbank_unit", "XCa", "w", mim_side(unit) * 1e-6,
                f"unit {unit * 1e12:.2f} pF, window {c_high * 1e12:.2f} to {c_low * 1e12:.2f} pF a side"))

    # input stage
    gm_i = 4 * npn1.at_ic(I_IN / 4).gm   # Nx=4 at the density of Nx=1
    re_in = N_IN / GM_IN_SIDE - 1 / gm_i
    out.append(("lna_in", "XRep1", "l", rppd_length(re_in, 2.0) * 1e-6,
                f"Re {re_in:.0f} ohm, gm {gm_i * 1e3:.1f} mS an instance"))
    r_feedback = RS * (1 + FEEDBACK_A)
    out.append(("lna_in", "XRfp", "l", rppd_length(r_feedback - R_SWITCH, 2.0) * 1e-6,
                f"R_F {r_feedback:.0f} ohm with the test switch"))
    c_couple = 1 / (2 * math.pi * F_LOW * 22.0)
    out.append(("lna_in", "XCip", "w", mim_side(c_couple) * 1e-6,
                f"coupling {c_couple * 1e12:.1f} pF"))

    # output stage
    gm_o = npn1.at_ic(I_OUT).gm
    re_out = GM_RE_OUT / gm_o
    out.append(("lna_out", "XRep1", "l", rppd_length(re_out, 3.0) * 1e-6,
                f"Re {re_out:.0f} ohm, gm {gm_o * 1e3:.1f} mS an instance"))
    out.append(("lna_out", "XRlp", "l", rppd_length(R_LOAD, 10.0) * 1e-6, "50 ohm load"))
    c_shunt = C_TAP / TAP_RATIO - C_TAP - C_IN_OUT
    out.append(("lna_out", "XCsp", "w", mim_side(c_shunt) * 1e-6,
                f"tap shunt {c_shunt * 1e12:.2f} pF"))

    # pair and DAC
    c_couple = C_BASE * K_COUPLE / (1 - K_COUPLE)
    out.append(("qpair", "XCcp", "w", mim_side(c_couple) * 1e-6,
                f"coupling {c_couple * 1e15:.0f} fF, ratio {K_COUPLE}"))
    fixed = round(CODE15_SHARE * I_START[8]) - 15 - 8 * NORMAL_STEP
    out.append(("qdac", "XMsfix", "m", fixed, f"fixed units, code 15 at {CODE15_SHARE} I_start at ccode 8"))
    out.append(("qdac", "XMsc0", "w", UNIT_W * NORMAL_STEP * 1e-6,
                f"{NORMAL_STEP} units a ccode step in both modes"))
    out.append(("qdac", "XMst0", "w", UNIT_W * TEST_STEP * 1e-6,
                f"{TEST_STEP} more units a ccode step in test mode"))
    out.append(("qdac", "XMstest", "m", TEST_CCODE0 - fixed,
                f"test units, {TEST_CCODE0} with the fixed ones at ccode 0"))

    # base feed: 2 r_pi a side at Q code 15, ccode 0 and fast_hot, in rppd
    i_code15 = (fixed + 15) * UNIT_SIDE * IREF_FAST
    point = tables.npn("fast_hot").at_ic(i_code15 / N_PAIR)
    r_feed = 2 * point.rpi / N_PAIR / RPPD_FAST
    out.append(("qpair", "XRbp", "l", rppd_length(r_feed, 0.5) * 1e-6,
                f"R_B {r_feed / 1e3:.0f} kohm, 2 r_pi at fast_hot"))
    out.append(("qdac", "XRr", "l", rppd_length(r_feed, 0.5) * 1e-6,
                "R_B, a 1:1 copy of a pair side, beta cancels"))

    # stage references
    out.append(("bias", "XRein", "l", rppd_length(re_in, 2.0) * 1e-6,
                f"Re {re_in:.0f} ohm, a 1:1 copy of one lna_in instance"))
    i_ref = I_OUT / MIRROR
    r_emitter = (I_OUT * re_out + VT * math.log(MIRROR / MIRROR_TRIM)) / i_ref
    out.append(("bias", "XReout", "l", rppd_length(r_emitter, 0.5) * 1e-6,
                f"{r_emitter / 1e3:.2f} kohm, {MIRROR}:1 at equal area"))
    return out


def cell_value(cell, instance, parameter):
    files = {"capbank_unit": "capbank"}
    text = (ROOT / "cells" / f"{files.get(cell, cell)}.spice").read_text()
    match = re.search(rf"^{instance}\s.*?\b{parameter}=([0-9.]+)(u?)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"cells/{cell}: no {parameter} on {instance}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="compare with cells/")
    args = parser.parse_args(argv)
    wrong = 0
    for cell, instance, parameter, value, note in sizes():
        held = cell_value(cell, instance, parameter)
        off = abs(held / value - 1)
        flag = "" if off <= 0.05 else "  << differs"
        wrong += bool(flag)
        print(f"{cell:<13} {instance:<8} {parameter:<2} {value:10.4g} cell {held:10.4g}  {note}{flag}")
    if args.check and wrong:
        print(f"{wrong} size(s) differ from cells/ by more than 5 %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
