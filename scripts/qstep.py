#!/usr/bin/env python3
# ============================================================================
# qstep.py  stage currents, bias lines and gain across a Q code step
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

# run as a file, so the root is put on the path for meas
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import timing                      # noqa: E402
from meas.wrdata import MeasError, emit, read, read_values  # noqa: E402

CURRENT_BAND = 0.01     # relative, stage currents
ENVELOPE_DB  = 1.0      # settling band of the output envelope
MATCH_DB     = 0.5      # settled gain against AC at the same code
BEFORE       = 10e-9    # reference window ahead of each step
FIT_SPAN     = 20e-9    # settled tone fit at the end of each segment
GRID         = 64       # resampling points per tone period

# ---------------------------------------------------------------- probes
OUTPUT   = ["v(lp)", "v(ln)"]
TANK     = ["v(xdut.tp)", "v(xdut.tn)"]
STAGES   = {"in": "in_emitters", "out": "out_emitters"}
LINES    = {"iref":     "v(iref)",
            "dn":       "v(xdut.xbias.dn)",
            "gdac":     "v(xdut.gdac)",
            "vref_in":  "v(xdut.vref_in)",
            "vref_out": "v(xdut.vref_out)"}
VECTORS  = OUTPUT + TANK + list(STAGES.values()) + list(LINES.values())
SETUP    = ["f0", "tone", "step", "back", "gain_from", "gain_to"]


# ---------------------------------------------------------------- inputs
def setup(path):
    """Named values that the deck wrote, one 'name value' a line."""
    values = read_values(path, SETUP)
    if values["back"] <= values["step"]:
        raise MeasError(f"{path}: the step back comes before the step")
    return values


# ---------------------------------------------------------------- signal helpers
def transducer_db(ratio):
    """Transducer gain from the output to open-source voltage ratio, with
    the 100 ohm source and load of the bench."""
    return 20 * np.log10(2 * ratio)


def smoothed(t, v, period):
    """v on a uniform grid, averaged over one tone period."""
    dt = period / GRID
    grid = np.arange(t[0], t[-1], dt)
    resampled = np.interp(grid, t, v)
    total = np.concatenate([[0.0], np.cumsum(resampled)])
    mean = (total[GRID:] - total[:-GRID]) / GRID
    return grid[:mean.size] + period / 2, mean


def window(t, start, stop):
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasError(f"no samples from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return inside


def worst(values):
    """The entry farthest from zero, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def excursion(t, v, start, stop):
    """Relative change of v after start against its mean before it: the
    worst excursion, the time from start until v stays within the band, and
    the mean over the last FIT_SPAN before stop."""
    reference = v[window(t, start - BEFORE, start)].mean()
    if reference == 0:
        raise MeasError(f"zero level before {start * 1e9:.4g} ns")
    after = window(t, start, stop)
    times, change = t[after], v[after] / reference - 1
    outside = np.flatnonzero(np.abs(change) > CURRENT_BAND)
    beyond = times[outside[-1]] - start if outside.size else 0.0
    final = change[times >= stop - FIT_SPAN].mean()
    return worst(change), beyond, final


def move(t, v, start, stop):
    """Largest move of v after start from its mean before it, and the mean
    move over the last FIT_SPAN before stop."""
    reference = v[window(t, start - BEFORE, start)].mean()
    final = v[window(t, stop - FIT_SPAN, stop)].mean() - reference
    return worst(v[window(t, start, stop)] - reference), final


def settling(t, out, freq, start, stop):
    """Settled tone amplitude at the end of the segment, and the time from
    start until the envelope stays within ENVELOPE_DB of it."""
    fit = stop - FIT_SPAN
    settled = abs(timing.tone(t, out, freq, fit, stop))
    inside = (t >= start - 1 / freq) & (t <= stop)
    settle = timing.recovery(t[inside], out[inside], start, settled, ENVELOPE_DB)
    if start + settle > fit:
        raise MeasError(f"envelope within {ENVELOPE_DB:g} dB only "
                        f"{settle * 1e9:.4g} ns after {start * 1e9:.4g} ns, "
                        f"inside the final fit")
    return settled, settle


# ---------------------------------------------------------------- figures
def segment(name, t, data, setup_values, start, stop, ac_gain, level_before):
    freq = setup_values["f0"]
    out = data["v(lp)"] - data["v(ln)"]
    figures = {}

    for stage, vector in STAGES.items():
        grid_t, level = smoothed(t, data[vector], 1 / freq)
        peak, beyond, final = excursion(grid_t, level, start, stop)
        figures[f"{name}_{stage}_worst_pct"] = 100 * peak
        figures[f"{name}_{stage}_beyond_ns"] = 1e9 * beyond
        figures[f"{name}_{stage}_final_pct"] = 100 * final

    moves = {line: move(t, data[vector], start, stop) for line, vector in LINES.items()}
    for line, (peak, final) in moves.items():
        figures[f"{name}_{line}_move_mv"] = 1e3 * peak
        figures[f"{name}_{line}_final_mv"] = 1e3 * final
    peaks = np.array([peak for peak, _ in moves.values()])
    figures[f"{name}_gate_move_mv"] = 1e3 * worst(peaks)

    settled, settle = settling(t, out, freq, start, stop)
    gain_db = transducer_db(settled / (2 * setup_values["tone"]))
    ac_db = transducer_db(ac_gain)
    figures[f"{name}_settle_ns"] = 1e9 * settle
    figures[f"{name}_gain_step_db"] = gain_db - level_before
    figures[f"{name}_gain_db"] = gain_db
    figures[f"{name}_ac_gain_db"] = ac_db
    figures[f"{name}_gain_error_db"] = gain_db - ac_db
    figures[f"{name}_gain_match"] = float(abs(gain_db - ac_db) <= MATCH_DB)
    return figures


def measure(directory):
    values = setup(directory / "qstep.txt")
    t, columns = read(directory / "qstep.dat", "time", VECTORS)
    data = dict(zip(VECTORS, columns.T))
    step, back, end = values["step"], values["back"], t[-1]
    if t[0] > step - BEFORE or end < back + FIT_SPAN + BEFORE:
        raise MeasError(f"record from {t[0] * 1e9:.4g} to {end * 1e9:.4g} ns "
                        f"does not hold both steps ({step * 1e9:.4g} and "
                        f"{back * 1e9:.4g} ns) with their windows")

    # ahead of the step, the bench's own check against AC
    out = data["v(lp)"] - data["v(ln)"]
    before = abs(timing.tone(t, out, values["f0"], step - FIT_SPAN, step))
    before_db = transducer_db(before / (2 * values["tone"]))
    figures = {"f0_ghz":               values["f0"] / 1e9,
               "before_gain_db":       before_db,
               "before_gain_error_db": before_db - transducer_db(values["gain_from"])}

    figures.update(segment("up", t, data, values, step, back,
                           values["gain_to"], before_db))
    figures.update(segment("back", t, data, values, back, end,
                           values["gain_from"], figures["up_gain_db"]))
    return figures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="scripts/qstep.py",
        description="Print the Q code step figures, one 'name = number' a line.")
    parser.add_argument("--dir", type=Path, required=True,
                        help="folder with qstep.dat and qstep.txt")
    args = parser.parse_args(argv)
    return emit("qstep", lambda: measure(args.dir), errors=(MeasError,))


if __name__ == "__main__":
    sys.exit(main())
