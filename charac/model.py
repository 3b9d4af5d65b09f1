# ============================================================================
# model.py  model bench: Verilog-A model against the transistors
# ============================================================================

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from charac import behav, blocks, fit, netlist, params, spice, whole
from charac.spice import SimError
from meas import peak
from meas.sparams import db
from meas.wrdata import MeasError

CODES        = list(range(16))
QCODE        = 8
IIP3_CCODE   = 8
CHECK_CCODE  = 8                 # the gain bench's ports against the model's drive
CHECK_DB     = 0.02
TONE_SPACING = 10e6
TONE_LEVELS  = (-40.0, -30.0)    # available power a tone, dBm
INTERCEPT_SPREAD = 1.0           # dB between the two levels
START_FREQ   = 1.6e9
PASSES       = 4
CONVERGED    = 1e-4              # relative f0 change between passes


# ---------------------------------------------------------------- corner
def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M)
    if not match:
        raise SimError(f"{header}: no .temp line")
    return float(match[1])


# ---------------------------------------------------------------- model runs
def settle(folder, osdi, temp, make_card, codes, qcode=QCODE):
    """Model Sdd21 at each code, with the card evaluated at the model's own
    f0, found by repeating the AC run until f0 stops moving."""
    f_eval = {code: START_FREQ for code in codes}
    for number in range(PASSES):
        cases = [(f"c{code}", make_card(f_eval[code]),
                  {"ccode": code, "qcode": qcode, "test": 0}) for code in codes]
        f, gains = behav.gains(folder, osdi, temp, cases, blocks.SWEEP,
                               name=f"model_ac{number}")
        tops = {code: find_peak(f, gains[f"c{code}"], f"model ccode {code}")
                for code in codes}
        moved = max(abs(tops[code].f0 / f_eval[code] - 1) for code in codes)
        f_eval = {code: tops[code].f0 for code in codes}
        if moved < CONVERGED:
            return tops, {code: cases[k][1] for k, code in enumerate(codes)}
    raise SimError(f"model f0 still moves by {moved:.2g} after {PASSES} passes")


def worst_difference(model_db, reference_db):
    """Code and size of the largest |model - reference| over the codes."""
    if not reference_db or set(model_db) != set(reference_db):
        raise SimError("model and transistor peaks cover different codes")
    differences = {code: model_db[code] - reference_db[code] for code in reference_db}
    if not all(np.isfinite(value) for value in differences.values()):
        raise SimError("NaN or infinite peak")
    code = max(sorted(differences), key=lambda key: abs(differences[key]))
    return code, abs(differences[code])


def find_peak(f, gain, what):
    try:
        return peak.find(f, db(gain))
    except MeasError as error:
        raise SimError(f"{what}: {error}") from None


# ---------------------------------------------------------------- bench
def characterise(corner, folder, pool, large=True, test_codes=()):
    """Block runs and the model's card maker at one corner."""
    temp = temperature(corner.header)
    vt = fit.thermal_voltage(temp)
    coil = netlist.coil(corner.netlist.read_text())
    found = blocks.small_signal(corner, folder, test_mode=bool(test_codes), pool=pool)

    extra = {}
    if large or test_codes:
        found = blocks.large_signal(corner, folder, found, START_FREQ,
                                    test_codes=test_codes, pool=pool)
    if large:
        extra.update(params.stage_distortion(found, params.stages(found, START_FREQ)))
        extra.update(params.pair_swing(found, vt))
    if test_codes:
        extra.update(params.test_mode(found, START_FREQ, vt))

    def make_card(freq):
        return params.card(found, coil, freq, vt, large=extra)
    return temp, make_card


def main():
    started = time.time()
    corner = spice.Corner.from_environment()
    folder = corner.folder
    typical = corner.name == "tt"
    with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        transistors = pool.submit(spice.run, folder, "whole",
                                  whole.deck(corner, CODES))
        if typical:
            ports = pool.submit(spice.run, folder, "ports",
                                whole.ports_deck(corner, CHECK_CCODE))
        osdi = behav.compile_model(folder / "osdi")
        temp, make_card = characterise(corner, folder, pool, large=typical)
        run_folder, _ = transistors.result()
        if typical:
            check_folder, _ = ports.result()
    f, gains = whole.read(run_folder, CODES)
    reference = {code: find_peak(f, gains[code], f"transistors ccode {code}")
                 for code in CODES}

    # The model's source and load must give the gain bench's Sdd21.
    if typical:
        f_check, sdd21 = whole.read_ports(check_folder)
        check = find_peak(f_check, sdd21, "ports check")
        difference = check.db - reference[CHECK_CCODE].db
        print(f"ports check at ccode {CHECK_CCODE}: {check.db:.3f} dB against "
              f"{reference[CHECK_CCODE].db:.3f} dB from the model's drive")
        if abs(difference) > CHECK_DB:
            raise SimError(f"the model's drive and the gain bench's ports differ by "
                           f"{difference:.3f} dB at ccode {CHECK_CCODE}")

    model_tops, cards = settle(folder, osdi, temp, make_card, CODES)
    errors = {code: model_tops[code].db - reference[code].db for code in CODES}
    _, largest = worst_difference({code: top.db for code, top in model_tops.items()},
                                  {code: top.db for code, top in reference.items()})
    for code in CODES:
        print(f"ccode {code:2d}: transistors {reference[code].db:7.3f} dB at "
              f"{reference[code].f0 / 1e9:.4f} GHz, model {model_tops[code].db:7.3f} dB "
              f"at {model_tops[code].f0 / 1e9:.4f} GHz, difference {errors[code]:+.3f} dB")
    print(f"sdd21_error_db = {largest:.4f}")

    if typical:
        intercepts = []
        for level in TONE_LEVELS:
            emf = np.sqrt(8 * 100.0 * 1e-3 * 10 ** (level / 10))
            value, tones_hz = behav.intercept(
                folder / f"tones_{abs(level):.0f}", osdi, temp, cards[IIP3_CCODE],
                {"ccode": IIP3_CCODE, "qcode": QCODE, "test": 0},
                model_tops[IIP3_CCODE].f0, TONE_SPACING, emf)
            print(f"tones at {tones_hz[0] / 1e9:.4f} and {tones_hz[1] / 1e9:.4f} GHz, "
                  f"{level:.0f} dBm each: intercept {value:.2f} dBm")
            intercepts.append(value)
        if abs(intercepts[0] - intercepts[1]) > INTERCEPT_SPREAD:
            raise SimError(f"intercepts {intercepts[0]:.2f} and {intercepts[1]:.2f} dBm "
                           "differ, so the tones are not in the third-order region")
        print(f"iip3_dbm = {intercepts[0]:.3f}")
    print(f"model bench at {corner.name}: {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimError, MeasError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
