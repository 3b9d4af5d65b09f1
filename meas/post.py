# ============================================================================
# post.py  bench figures printed as name = number
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from layout import probes
from meas import peak, readout, sparams, stability, stress, timing
from meas.coverage import coverage
from meas.sparams import db
from meas.wrdata import MeasError, emit, read

CODES       = range(16)
TARGET      = (1.45e9, 1.95e9)   # tuning range to cover
STAB_RANGE  = (0.1e9, 10e9)      # mu and Sdd11 sweep
QMAX_F0     = 1.8e9              # code for loaded Q
SWING_SPAN  = 50e-9              # tank swing window at the end
RING_START  = 5e-9               # ringdown instants after the edge
RING_STOP   = 55e-9
HELD_SPAN   = 20e-9              # window before the edge that must oscillate
HELD_MIN    = 20e-3              # least differential envelope there
HELD_SPREAD = 0.05               # largest peak deviation from its mean there
RECOVER_FROM  = 10e-9            # tone fit before the test edge starts here
RECOVER_SPAN  = 20e-9            # tone fit at the end of the record
RECOVER_BAND  = 1.0              # dB
RECOVER_DRIFT = 0.5              # dB, end against before the test edge
DIVIDE      = 16                 # readout division ratio
BOTH        = ("d1", "d2")       # drives for the differential two-port

# ---------------------------------------------------------------- probes
TANK_P      = "v(xdut.tp)"
TANK_N      = "v(xdut.tn)"
COLLECTORS  = [TANK_P, TANK_N, "v(outp)", "v(outn)"]


# ---------------------------------------------------------------- inputs
def sweep(directory, code=None, drives=("d1",)):
    stem = "ac" if code is None else f"ac_c{code}"
    return sparams.load([directory / f"{stem}_{drive}.dat" for drive in drives])


def sweeps(directory, drives=("d1",)):
    return {code: sweep(directory, code, drives) for code in CODES}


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
    found = [mu_figures(mixed) for mixed in sweeps(args.dir, BOTH).values()]
    return {"mu_min":       min(each["mu_min"] for each in found),
            "sdd11_max_db": max(each["sdd11_max_db"] for each in found)}


def mu(args):
    return mu_figures(sweep(args.dir, drives=BOTH))


def mu_figures(mixed):
    least, frequency = stability.mu_min(mixed.f, mixed.sdd, *STAB_RANGE)
    return {"mu_min":       least,
            "mu_ghz":       frequency / 1e9,
            "sdd11_max_db": float(db(mixed.sdd11).max())}


def mm(args):
    mixed = sweep(args.dir)
    top = peak.find(mixed.f, db(mixed.sdd21))
    return {"rejection_db": top.db - at(top.f0, mixed.f, db(mixed.scd21))}


def qmax(args):
    found = peaks(args.dir)
    code = min(found, key=lambda code: abs(found[code].f0 - QMAX_F0))
    return {"loaded_q": found[code].q, "code": code}


def osc(args):
    t, tank = waves(args.dir / "osc.dat", ["v(fdiv)"] + COLLECTORS)
    edge = args.edge_ns * 1e-9
    edges = timing.rising_edges(t, tank["v(fdiv)"], args.vddd / 2)
    settled, period = timing.settling(edges, edge)

    # The simulated tank runs slow by the trapezoidal rule's phase error,
    # about 0.6 % at 2.2 GHz with a 20 ps step, which is taken out here over
    # the periods that give the final one.
    last = edges[-(timing.TAIL + 1):]
    test = timing.trapezoidal_frequency(DIVIDE / period, t, last[0], last[-1])

    # swing a side, settled and over the whole record
    swings = [stress.swing(t, tank[node], SWING_SPAN) for node in (TANK_P, TANK_N)]
    collector = max(stress.top(t, tank[node]) for node in COLLECTORS)
    switch = bank_stress(args.dir / "osc_bank.dat", args.netlist)
    figures = {"record_ns":        t[-1] * 1e9,
               "settle_ns":        (settled - edge) * 1e9,
               "fdiv_mhz":         1e-6 / period,
               "test_ghz":         test / 1e9,
               "tank_swing_mv":    1e3 * max(last for last, _ in swings),
               "tank_peak_mv":     1e3 * max(largest for _, largest in swings),
               "collector_peak_v": collector,
               "switch_peak_v":    switch,
               "stress_peak_v":    max(collector, switch),
               "dac_headroom_v":   dac_headroom(args.dir / "osc_dac.dat", args.netlist)}

    # test frequency against the amplifier's f0 in normal mode
    if args.ac_file:
        f0 = normal_f0(args.dir / args.ac_file)
        figures["f0_ghz"] = f0 / 1e9
        figures["test_offset_pct"] = 100 * (test - f0) / f0
        if args.ccode is not None:
            corrected = readout.factor(args.ccode) * test
            figures["readout_error_pct"] = 100 * abs(corrected - f0) / f0
    elif args.ccode is not None:
        raise MeasError("--ccode needs --ac-file")
    return figures


def normal_f0(path):
    """Peak of the differential output over an AC sweep of v(lp) and v(ln)."""
    f, values = read(path, "frequency", ["v(lp)", "v(ln)"], complex_values=True)
    plus, minus = values.T
    return peak.find(f, db(plus - minus)).f0


def bank_stress(path, netlist):
    """Worst voltage between drain, source, gate and body (at vss) of any
    bank switch of the extracted core."""
    switches = [[probes.vector(net) for net in switch]
                for switch in probes.bank_switches(netlist)]
    t, nodes = waves(path, probes.bank_vectors(netlist))
    body = np.zeros_like(t)
    return max(stress.across(t, np.column_stack(
        [nodes[name] for name in switch] + [body])) for switch in switches)


def dac_headroom(path, netlist):
    drains = [probes.vector(net) for net in probes.dac_drains(netlist)]
    t, nodes = waves(path, ["v(vdd)"] + drains)
    return stress.headroom(t, nodes["v(vdd)"],
                           np.column_stack([nodes[drain] for drain in drains]))


def ring(args):
    t, (tp, tn) = transient(args.dir / "ring.dat", [TANK_P, TANK_N])
    edge = release(args)

    # a ringdown needs a settled oscillation to fall from
    level, spread = hold(t, tp - tn, edge)

    # Only the oscillation counts, so the slow tail that the tank relaxes
    # through once it has stopped is taken out first.
    period = timing.held_period(t, tp - tn, edge - HELD_SPAN, edge)
    ringing = timing.oscillating_part(t, tp - tn, period)
    inside = np.isfinite(ringing)
    return {"decay_db":        timing.decay_db(t[inside], ringing[inside],
                                               edge + RING_START, edge + RING_STOP),
            "held_mv":         1e3 * level,
            "held_spread_pct": 100 * spread}


def hold(t, v, edge):
    """Envelope held before the edge, which must be large and settled."""
    level, spread = timing.held(t, v, edge - HELD_SPAN, edge)
    if level < HELD_MIN:
        raise MeasError(f"no oscillation held before the edge: "
                        f"{level * 1e3:.3g} mV, under {HELD_MIN * 1e3:.0f} mV")
    if spread > HELD_SPREAD:
        raise MeasError(f"oscillation not settled before the edge: its envelope "
                        f"strays {spread:.1%} from its mean over the last "
                        f"{HELD_SPAN * 1e9:.0f} ns, {HELD_SPREAD:.0%} allowed")
    return level, spread


def recover(args):
    t, (outp, outn) = transient(args.dir / "recover.dat", ["v(lp)", "v(ln)"])
    out = outp - outn
    freq = frequency(args)
    rise, fall = args.edge_ns * 1e-9, release(args)

    # The settled tone is fitted at the end of the record. It must match the
    # tone before test rose, because a slow creep of the gain would otherwise
    # count as settled and give a short recovery.
    end = t[-1] - RECOVER_SPAN
    settled = abs(timing.tone(t, out, freq, end))
    before = abs(timing.tone(t, out, freq, RECOVER_FROM, rise))
    drift = 20 * np.log10(settled / before)
    if abs(drift) > RECOVER_DRIFT:
        raise MeasError(f"tone at the end is {drift:+.2f} dB from the tone "
                        f"before test rose, more than {RECOVER_DRIFT:g} dB, "
                        f"so the gain has not settled within the record")

    recovered = timing.recovery(t, out, fall, settled, RECOVER_BAND)
    if fall + recovered > end:
        raise MeasError(f"envelope back within {RECOVER_BAND:g} dB only "
                        f"{recovered * 1e9:.4g} ns after the edge, inside the "
                        f"final fit")
    held, _ = timing.held(t, out, fall - HELD_SPAN, fall)
    return {"recovery_ns":    recovered * 1e9,
            "gain_change_db": drift,
            "tone_mv":        1e3 * settled,
            "held_mv":        1e3 * held}


def power(args):
    return {"dac_headroom_v": dac_headroom(args.dir / "power_dac.dat", args.netlist)}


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


def release(args):
    """Time in s at which test falls, given or echoed by the deck."""
    if args.release_file:
        return read_first(args.dir / args.release_file, "release time")
    return args.release_ns * 1e-9


def read_frequency(path):
    return read_first(path, "frequency")


def read_first(path, what):
    """Positive number that a deck echoed as the first word of a file."""
    try:
        value = float(path.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise MeasError(f"{path}: no {what} in it") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasError(f"{path}: no {what} in it")
    return value


def transient(path, vectors):
    t, values = read(path, "time", vectors)
    return t, values.T


def waves(path, vectors):
    t, values = read(path, "time", vectors)
    return t, dict(zip(vectors, values.T))


KINDS = {"gain": gain, "tune": tune, "stab": stab, "mu": mu, "mm": mm, "qmax": qmax,
         "osc": osc, "ring": ring, "recover": recover, "power": power,
         "chain": chain}


# ---------------------------------------------------------------- command line
def code_number(text):
    """A code as signoff passes it, which may be written as 8.0."""
    value = float(text)
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"{text} is not a whole code")
    return int(value)


def given_or_echoed(options, flag, help_text, file_flag, echoed):
    """A number given on the command line, or echoed by the deck into a file."""
    group = options.add_mutually_exclusive_group(required=True)
    group.add_argument(flag, type=float, help=help_text)
    group.add_argument(file_flag, help=f"file in --dir whose first word is {echoed}")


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

    for name in ("osc", "recover"):
        options[name].add_argument("--edge-ns", type=float, required=True,
                                   help="test pin rising edge time in ns")
    for name in ("ring", "recover"):
        given_or_echoed(options[name], "--release-ns", "test pin falling edge time in ns",
                        "--release-file", "the falling edge time in s")
    options["osc"].add_argument("--ac-file",
                                help="file in --dir with the normal-mode AC sweep of v(lp) and v(ln)")
    options["osc"].add_argument("--ccode", type=code_number,
                                help="capacitor code, for the host's correction to f0")
    options["osc"].add_argument("--vddd", type=float, required=True,
                                help="digital supply in V, fdiv threshold at half")
    for name in ("osc", "power"):
        options[name].add_argument("--netlist", type=Path, default=probes.NETLIST,
                                   help="the extracted core that was simulated, for its probe names")
    for name in ("chain", "recover"):
        given_or_echoed(options[name], "--freq", "tone frequency in Hz",
                        "--freq-file", "the tone frequency in Hz")
    chain_options = options["chain"]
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
    return emit(f"meas.post {args.kind}", lambda: args.run(args),
                errors=(MeasError, probes.ProbeError))


if __name__ == "__main__":
    sys.exit(main())
