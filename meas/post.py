# ============================================================================
# post.py  bench figures printed as name = number
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import peak, sparams, stability, timing
from meas.coverage import coverage
from meas.sparams import db
from meas.wrdata import MeasError, read

CODES       = range(16)
TARGET      = (1.45e9, 1.95e9)   # tuning range to cover
STAB_RANGE  = (0.1e9, 10e9)      # mu and Sdd11 sweep
QMAX_F0     = 1.8e9              # code for loaded Q
SWING_SPAN  = 50e-9              # tank swing window at the end
RING_START  = 5e-9               # ringdown instants after the edge
RING_STOP   = 55e-9
RING_HELD_SPAN = 20e-9           # window before the edge that must oscillate
RING_HELD_MIN  = 20e-3           # least differential envelope there
DIVIDE      = 16                 # readout division ratio
TANK_P      = "v(xdut.tp)"       # tank nodes as a deck probes them
TANK_N      = "v(xdut.tn)"


# ---------------------------------------------------------------- inputs
def sweep(directory, code=None):
    stem = "ac_p" if code is None else f"ac_c{code}_p"
    return sparams.load([directory / f"{stem}{k}.dat" for k in range(1, 5)])


def sweeps(directory):
    return {code: sweep(directory, code) for code in CODES}


def peaks(directory):
    found = {}
    for code, mixed in sweeps(directory).items():
        try:
            found[code] = peak.find(mixed.f, db(mixed.sdd21))
        except MeasError as error:
            raise MeasError(f"code {code}: {error}") from None
    return found


def at(f0, f, values_db):
    return float(np.interp(f0, f, values_db))


# ---------------------------------------------------------------- kinds
def gain(args):
    mixed = sweep(args.dir)
    top = peak.find(mixed.f, db(mixed.sdd21))
    return {"sdd21_db": top.db,
            "f0_ghz":   top.f0 / 1e9,
            "loaded_q": top.q,
            "sdd11_db": at(top.f0, mixed.f, db(mixed.sdd11))}


def tune(args):
    found = peaks(args.dir)
    f0 = [top.f0 for top in found.values()]
    figures = {"f0_lowest_ghz":  min(f0) / 1e9,
               "f0_highest_ghz": max(f0) / 1e9,
               "coverage_pct":   coverage([(top.f_low, top.f_high)
                                           for top in found.values()], *TARGET)}
    figures.update({f"f0_c{code}_ghz": top.f0 / 1e9
                    for code, top in found.items()})
    return figures


def stab(args):
    mu = []
    sdd11 = []
    for mixed in sweeps(args.dir).values():
        mu.append(stability.mu_min(mixed.f, mixed.sdd, *STAB_RANGE)[0])
        sdd11.append(db(mixed.sdd11).max())
    return {"mu_min": min(mu), "sdd11_max_db": max(sdd11)}


def mm(args):
    mixed = sweep(args.dir)
    top = peak.find(mixed.f, db(mixed.sdd21))
    return {"rejection_db": top.db - at(top.f0, mixed.f, db(mixed.scd21))}


def qmax(args):
    found = peaks(args.dir)
    code = min(found, key=lambda code: abs(found[code].f0 - QMAX_F0))
    return {"loaded_q": found[code].q, "code": code}


def osc(args):
    t, (fdiv, tp, tn) = transient(args.dir / "osc.dat",
                                  ["v(fdiv)", TANK_P, TANK_N])
    edge = args.edge_ns * 1e-9
    settled, period = timing.settling(
        timing.rising_edges(t, fdiv, args.vddd / 2), edge)

    # tank swing over the last window, about its time average
    if t[-1] - t[0] < SWING_SPAN:
        raise MeasError(f"record shorter than {SWING_SPAN * 1e9:.0f} ns")
    last = t >= t[-1] - SWING_SPAN
    mean = np.trapezoid(tp[last], t[last]) / (t[last][-1] - t[last][0])

    figures = {"settle_ns":        (settled - edge) * 1e9,
               "fdiv_mhz":         1e-6 / period,
               "tank_swing_mv":    1e3 * np.abs(tp[last] - mean).max(),
               "collector_peak_v": max(tp.max(), tn.max())}

    # test frequency against the amplifier's f0 in normal mode
    if args.f0_file:
        f0 = read_frequency(args.dir / args.f0_file)
        figures["test_offset_pct"] = 100 * (DIVIDE / period - f0) / f0
    return figures


def ring(args):
    t, (tp, tn) = transient(args.dir / "ring.dat", [TANK_P, TANK_N])
    edge = args.edge_ns * 1e-9

    # a ringdown needs an oscillation to fall from
    times, peaks = timing.envelope(t, tp - tn)
    held = peaks[(times > edge - RING_HELD_SPAN) & (times <= edge)]
    if held.size == 0 or held.min() < RING_HELD_MIN:
        low = held.min() * 1e3 if held.size else 0.0
        raise MeasError(f"no oscillation held before the edge: {low:.3g} mV, "
                        f"under {RING_HELD_MIN * 1e3:.0f} mV")
    return {"decay_db": timing.decay_db(t, tp - tn, edge + RING_START,
                                        edge + RING_STOP),
            "held_mv":  1e3 * held.mean()}


def chain(args):
    t, (outp, outn) = transient(args.dir / "chain.dat", ["v(lp)", "v(ln)"])
    out = timing.tone(t, outp - outn, frequency(args), args.skip_ns * 1e-9)
    power_out = abs(out) ** 2 / args.rload
    power_available = args.vsource ** 2 / (4 * args.rsource)
    return {"gain_db": 10 * np.log10(power_out / power_available)}


def frequency(args):
    if args.freq is not None:
        return args.freq
    return read_frequency(args.dir / args.freq_file)


def read_frequency(path):
    try:
        value = float(path.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise MeasError(f"{path}: no frequency in it") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasError(f"{path}: no frequency in it")
    return value


def transient(path, vectors):
    t, values = read(path, "time", vectors)
    return t, values.T


KINDS = {"gain": gain, "tune": tune, "stab": stab, "mm": mm, "qmax": qmax,
         "osc": osc, "ring": ring, "chain": chain}


# ---------------------------------------------------------------- command line
def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m meas.post",
        description="Print bench figures, one 'name = number' a line.")
    kinds = top.add_subparsers(dest="kind", required=True)
    options = {}
    for name, function in KINDS.items():
        options[name] = kinds.add_parser(name)
        options[name].add_argument("--dir", type=Path, required=True,
                                   help="folder with the bench data files")
        options[name].set_defaults(run=function)

    for name in ("osc", "ring"):
        options[name].add_argument("--edge-ns", type=float, required=True,
                                   help="test pin edge time in ns")
    options["osc"].add_argument("--f0-file",
                                help="file in --dir whose first word is the normal-mode f0 in Hz")
    options["osc"].add_argument("--vddd", type=float, required=True,
                                help="digital supply in V, fdiv threshold at half")
    chain_options = options["chain"]
    tone = chain_options.add_mutually_exclusive_group(required=True)
    tone.add_argument("--freq", type=float,
                      help="tone frequency in Hz")
    tone.add_argument("--freq-file",
                      help="file in --dir whose first word is the tone frequency in Hz")
    chain_options.add_argument("--vsource", type=float, required=True,
                               help="open-circuit differential source amplitude in V")
    chain_options.add_argument("--rsource", type=float, default=100.0,
                               help="differential source resistance in ohm")
    chain_options.add_argument("--rload", type=float, default=100.0,
                               help="differential load resistance in ohm")
    chain_options.add_argument("--skip-ns", type=float, required=True,
                               help="start-up left out of the fit, in ns")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasError(f"{name} is {value}")
    except MeasError as error:
        print(f"meas.post {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
