# ============================================================================
# synth.py  synthetic bench files with known answers
# ============================================================================

import contextlib
import io
import subprocess
import sys
from pathlib import Path

import numpy as np

import meas.post

ROOT = Path(__file__).resolve().parents[1]

# Single-ended waves to mixed-mode waves d1 d2 c1 c2, written out here on
# its own so that the package conversion is checked against it.
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)

HEADER = " frequency " + " ".join(f"v(p{i}) v(p{i})" for i in range(1, 5))


# ---------------------------------------------------------------- ac files
def single_ended(smm):
    return MIXED.T @ smm @ MIXED


# Open-circuit source volts behind 50 ohm a side for drives d1 and d2
SOURCES = {"d1": np.array([0.5, -0.5, 0.0, 0.0]),
           "d2": np.array([0.0, 0.0, 0.5, -0.5])}


def write_sweep(directory, f, s, stem="ac_", drives=("d1", "d2")):
    """Write the drive files of single-ended S: port voltages (1 + S) e / 2."""
    for drive in drives:
        voltage = (s @ SOURCES[drive] + SOURCES[drive]) / 2
        columns = [f]
        for i in range(4):
            columns += [voltage[:, i].real, voltage[:, i].imag]
        np.savetxt(Path(directory) / f"{stem}{drive}.dat",
                   np.column_stack(columns), fmt="%.9e", header=HEADER,
                   comments="")


def bandpass(f, f0, q, top):
    return top / (1 + 1j * q * (f / f0 - f0 / f))


def band_edges(f0, q):
    half = np.sqrt(1 + 1 / (4 * q * q))
    return f0 * (half - 1 / (2 * q)), f0 * (half + 1 / (2 * q))


def mixed(f, sdd21, sdd11=0.1, sdd22=0.1, sdd12=0.01, scd21=0.0):
    smm = np.zeros((len(f), 4, 4), dtype=complex)
    smm[:, 0, 0] = sdd11
    smm[:, 1, 1] = sdd22
    smm[:, 0, 1] = sdd12
    smm[:, 1, 0] = sdd21
    smm[:, 3, 0] = scd21
    return smm


# ---------------------------------------------------------------- transients
def time_grid(stop, breakpoints=(), seed=1):
    """Uneven steps of 5 to 15 ps, with breakpoints added as a simulator does."""
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12,
                                                int(stop / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.concatenate([t[t < stop], [stop], breakpoints])
    return np.unique(t[(t >= 0) & (t <= stop)])


def write_wave(path, t, columns):
    header = " time " + " ".join(columns)
    np.savetxt(path, np.column_stack([t, *columns.values()]), fmt="%.12e",
               header=header, comments="")


def clock(periods, start, high=0.3, rise=50e-12, vddd=1.2):
    """Rising edges and breakpoints of a clock whose rising edges cross
    vddd/2 at start, start + periods[0] and so on. The clock is high for a
    fraction of each period and stays high after the last edge."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    times, levels = [0.0], [0.0]
    for edge, period in zip(edges, list(periods) + [None]):
        times += [edge - rise / 2, edge + rise / 2]
        levels += [0.0, vddd]
        if period is not None:
            fall = edge + high * period
            times += [fall - rise / 2, fall + rise / 2]
            levels += [vddd, 0.0]
    return edges, np.array(times), np.array(levels)


# ---------------------------------------------------------------- post
def figures_of(code, stdout):
    figures = {}
    if code == 0:
        for line in stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def post(*args):
    """Run meas.post in this process: exit code, figures and error text."""
    argv = [str(arg) for arg in args]
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = meas.post.main(argv)
        except SystemExit as exit:
            code = exit.code
    return code, figures_of(code, stdout.getvalue()), stderr.getvalue()


def post_command(*args):
    """The same through python3 -m meas.post, for the real exit code."""
    run = subprocess.run([sys.executable, "-m", "meas.post", *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run.returncode, figures_of(run.returncode, run.stdout), run.stderr


# ---------------------------------------------------------------- extracted core
BANK_UNITS = [(bit, unit) for bit in range(4) for unit in range(2 ** bit)]
DAC_DRAINS = ["dfix", "dq0", "dq1", "dq2", "dq3", "dc0", "dc1", "dc2", "dc3",
              "dt0", "dt1", "dt2", "dt3", "dtest", "dlim"]
CORE_FILE  = "core_flat.spice"


def unit_nodes(bit, unit):
    """Flat nodes of one bank unit's switch, named as Magic names them:
    unit 0 of bit 0 after the schematic, the others by position, and the
    tn side on a tap piece."""
    if (bit, unit) == (0, 0):
        return "xbank_xu0_0_a", "xbank_xu0_0_b__a_1_2t0"
    return f"net_{bit}{unit}_28_18_2", f"net_{bit}{unit}_81_18_2__a_3_4t1"


def core_netlist(path):
    """A flat core netlist in the form that layout/reduce.py writes, with
    every bank switch, a bank gate driver and every DAC drain."""
    lines = ["* core, reduced, for the probe tests",
             ".subckt core tp tn gdac c0 c1 c2 c3 q0 q1 q2 q3 test vdd vss"]
    for k, (bit, unit) in enumerate(BANK_UNITS):
        a, b = unit_nodes(bit, unit)
        lines += [f"X{k} {a} xbank_g{bit} {b} vss__label6xn4 sg13_lv_nmos w=3u l=0.13u m=8",
                  f"X{k + 20} tp__label1 {a} cap_cmim l=14.2u w=14.2u",
                  f"X{k + 40} {b.split('__')[0]} tn cap_cmim l=14.2u w=14.2u"]
    lines.append("X60 vss__label6xt3 xbank_gb0 xbank_g0__a_1_5t1 vss__label6xn4 sg13_lv_nmos"
                 "\n+ w=0.5u l=0.13u")
    for k, drain in enumerate(DAC_DRAINS):
        lines += [f"X{k + 70} xdac_{drain}__a_7_{k}t0 gdac vdd__label2 vdd sg13_lv_pmos w=2u l=0.5u",
                  f"R{k} xdac_{drain}__a_7_{k}t0 xdac_{drain} 0.4"]
    lines.append(".ends core")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
