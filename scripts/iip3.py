#!/usr/bin/env python3
# ============================================================================
# iip3.py  two-tone intercept from the iip3 bench
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from charac import tones                     # noqa: E402
from charac.spice import SimError            # noqa: E402
from meas.wrdata import MeasError, emit, read, read_values  # noqa: E402

SOURCE_OHMS = 100.0     # differential source
LOAD_OHMS   = 100.0     # differential load
MAX_STEP    = 20.5e-12  # solver step allowed inside the windows
POINTS      = 10000     # resampling points over one spacing period
SHIFT       = 10e-9     # earlier window of the settling check
SETTLED_DB  = 0.1       # fundamental and intercept, between the windows
FLOOR_BINS  = range(20, 41)  # spacings away from the tones, no product there
FLOOR_DB    = 20.0      # third-order products above the floor
SPREAD_DB   = 1.0       # intercepts of the two levels

OUTPUT = ["v(lp)", "v(ln)"]
SETUP  = ["f0", "f1", "f2", "emf_low", "emf_high"]
LEVELS = ("low", "high")


# ---------------------------------------------------------------- inputs
def setup(path):
    """Named values that the deck wrote, one 'name value' a line."""
    values = read_values(path, SETUP)
    if values["f2"] <= values["f1"]:
        raise MeasError(f"{path}: f2 is not above f1")
    return values


# ---------------------------------------------------------------- spectrum
def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)


def window(t, out, end, period):
    """One period of out ending at end, on a uniform grid. The deck writes
    the solver's own time points, and they are resampled here with a cubic
    spline because linear interpolation at 20 ps leaves errors about 45 dB
    under the tones, near the products at the low level."""
    start = end - period
    if t[0] > start:
        raise MeasError(f"record starts at {t[0] * 1e9:.4g} ns, after "
                        f"{start * 1e9:.4g} ns")
    inside = (t >= start) & (t <= end)
    step = np.max(np.diff(t[inside]))
    if step > MAX_STEP:
        raise MeasError(f"solver step of {step * 1e12:.3g} ps from "
                        f"{start * 1e9:.4g} to {end * 1e9:.4g} ns, at most "
                        f"{MAX_STEP * 1e12:.3g} ps")
    grid = end - period * np.arange(POINTS)[::-1] / POINTS
    return grid, CubicSpline(t, out)(grid)


def products(t, out, values, end):
    spacing = values["f2"] - values["f1"]
    period = 1 / spacing
    grid, samples = window(t, out, end, period)

    def amplitude(freq):
        return abs(tones.phasor(grid, samples, freq, period))

    f1, f2 = values["f1"], values["f2"]
    fundamental = np.mean([amplitude(f) for f in (f1, f2)])
    third = np.mean([amplitude(f) for f in (2 * f1 - f2, 2 * f2 - f1)])
    floor = np.sqrt(np.mean([amplitude(f) ** 2 for k in FLOOR_BINS
                             for f in (f1 - k * spacing, f2 + k * spacing)]))
    return fundamental, third, floor


# ---------------------------------------------------------------- figures
def level(directory, name, values):
    path = directory / f"iip3_{name}.dat"
    t, columns = read(path, "time", OUTPUT)
    out = columns[:, 0] - columns[:, 1]
    p_in = tones.source_dbm(values[f"emf_{name}"], SOURCE_OHMS)

    fundamental, third, floor = products(t, out, values, t[-1])
    early = products(t, out, values, t[-1] - SHIFT)
    intercept = tones.intercept_dbm(p_in, fundamental, third)
    moved = tones.intercept_dbm(p_in, early[0], early[1]) - intercept
    drift = dbm(early[0]) - dbm(fundamental)
    if abs(drift) > SETTLED_DB or abs(moved) > SETTLED_DB:
        raise MeasError(f"{path}: not settled, {SHIFT * 1e9:.3g} ns earlier "
                        f"the tones move {drift:+.3f} dB and the intercept "
                        f"{moved:+.3f} dB")
    if dbm(third) - dbm(floor) < FLOOR_DB:
        raise MeasError(f"{path}: third-order products at {dbm(third):.1f} "
                        f"dBm, within {FLOOR_DB:g} dB of the floor at "
                        f"{dbm(floor):.1f} dBm")

    return {f"{name}_pin_dbm":   p_in,
            f"{name}_fund_dbm":  dbm(fundamental),
            f"{name}_im3_dbm":   dbm(third),
            f"{name}_floor_dbm": dbm(floor),
            f"{name}_iip3_dbm":  intercept}


def measure(directory):
    values = setup(directory / "iip3.txt")
    figures = {"f0_ghz":    values["f0"] / 1e9,
               "tone1_ghz": values["f1"] / 1e9,
               "tone2_ghz": values["f2"] / 1e9}
    for name in LEVELS:
        figures.update(level(directory, name, values))

    step = figures["high_pin_dbm"] - figures["low_pin_dbm"]
    if step <= 0:
        raise MeasError("the high level is not above the low level")
    spread = figures["high_iip3_dbm"] - figures["low_iip3_dbm"]
    if abs(spread) > SPREAD_DB:
        raise MeasError(f"intercepts {figures['low_iip3_dbm']:.2f} and "
                        f"{figures['high_iip3_dbm']:.2f} dBm differ by more "
                        f"than {SPREAD_DB:g} dB, so the tones are not in the "
                        "third-order region")
    figures["gain_db"] = figures["low_fund_dbm"] - figures["low_pin_dbm"]
    figures["im3_slope"] = (figures["high_im3_dbm"] - figures["low_im3_dbm"]) / step
    figures["spread_db"] = spread
    figures["iip3_dbm"] = (figures["low_iip3_dbm"] + figures["high_iip3_dbm"]) / 2
    return figures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="scripts/iip3.py",
        description="Print the two-tone figures, one 'name = number' a line.")
    parser.add_argument("--dir", type=Path, required=True,
                        help="folder with iip3.txt, iip3_low.dat and iip3_high.dat")
    args = parser.parse_args(argv)
    return emit("iip3", lambda: measure(args.dir), errors=(MeasError, SimError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
