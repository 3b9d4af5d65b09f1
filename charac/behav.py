# ============================================================================
# behav.py  Verilog-A model: compile, cards and ngspice runs
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np

from charac import spice, tones
from charac.spice import SimError

SOURCE = spice.ROOT / "models" / "tflna.va"


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tflna.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                          capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise SimError(f"openvaf failed on {SOURCE}: see {folder / 'openvaf.log'}")
    return target


def card(name, values):
    lines = [f".model {name} tflna"]
    lines += [f"+ {key:<16} = {value:.10g}" for key, value in sorted(values.items())]
    return "\n".join(lines)


def preamble(title, osdi, temp):
    # pre_osdi must run before the netlist is parsed; a plain osdi command in
    # .control comes too late for the instances.
    return "\n".join([title, ".control", f"pre_osdi {osdi}", ".endc",
                      f".temp {temp}"])


def instance(name, values, settings, source):
    """A model instance with its card, the given source lines and 50 ohm
    loads."""
    return [card(f"m_{name}", values), *source,
            f"Rlp_{name} op_{name} 0 50",
            f"Rln_{name} on_{name} 0 50",
            f"N{name} ip_{name} in_{name} op_{name} on_{name} m_{name} "
            + " ".join(f"{key}={value}" for key, value in settings.items())]


# ---------------------------------------------------------------- AC
def ac_deck(osdi, temp, cases, sweep):
    """One deck holding a model instance per case (name, values, instance
    settings), each between a 100 ohm differential source and 50 ohm loads."""
    start, stop, points = sweep
    lines = [preamble("tflna model: differential gain", osdi, temp)]
    for name, values, settings in cases:
        lines += instance(name, values, settings,
                          [f"Vsp_{name} sp_{name} 0 dc 0 ac 0.5",
                           f"Vsn_{name} sn_{name} 0 dc 0 ac -0.5",
                           f"Rsp_{name} sp_{name} ip_{name} 50",
                           f"Rsn_{name} sn_{name} in_{name} 50"])
    probes = " ".join(f"v(op_{name}) v(on_{name})" for name, _, _ in cases)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {points} {start:.6g} {stop:.6g}",
              f"wrdata model_ac.dat {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gains(folder, osdi, temp, cases, sweep, name="model_ac"):
    """Sdd21 of each case against frequency, from one AC run."""
    run_folder, _ = spice.run(folder, name, ac_deck(osdi, temp, cases, sweep))
    columns = [f"v({side}_{case})" for case, _, _ in cases for side in ("op", "on")]
    f, data = spice.read_table(run_folder / "model_ac.dat", columns,
                               complex_values=True)
    return f, {case: 2 * (data[f"v(op_{case})"] - data[f"v(on_{case})"])
               for case, _, _ in cases}


# ---------------------------------------------------------------- two tones
def two_tone_deck(osdi, temp, values, settings, tones_hz, emf, stop, step):
    f1, f2 = tones_hz
    half = emf / 2
    lines = [preamble("tflna model: two-tone intercept", osdi, temp),
             card("m_two", values),
             f"Vsp sp 0 dc 0 sin(0 {half:.6g} {f1:.9g}) ",
             f"Vsp2 sp2 sp dc 0 sin(0 {half:.6g} {f2:.9g})",
             f"Vsn sn 0 dc 0 sin(0 {-half:.6g} {f1:.9g})",
             f"Vsn2 sn2 sn dc 0 sin(0 {-half:.6g} {f2:.9g})",
             "Rsp sp2 ip 50",
             "Rsn sn2 in 50",
             "Rlp op 0 50",
             "Rln on 0 50",
             "Ntwo ip in op on m_two " + " ".join(f"{k}={v}" for k, v in settings.items()),
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
             "linearize v(op) v(on)",
             "wrdata model_tones.dat v(op) v(on)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def intercept(folder, osdi, temp, values, settings, centre, spacing, emf,
              settle_cycles=40):
    """Input intercept in dBm against the 100 ohm differential source, from
    tones at centre -+ spacing/2 whose EMF is emf each, differential."""
    base = round(centre / spacing - 0.5)
    f1, f2 = base * spacing, (base + 1) * spacing
    period = 1 / spacing
    stop = settle_cycles / centre + period
    step = 1 / (f2 * 64)
    run_folder, _ = spice.run(folder, "model_tones", two_tone_deck(
        osdi, temp, values, settings, (f1, f2), emf, stop, step))
    t, data = spice.read_table(run_folder / "model_tones.dat", ["v(op)", "v(on)"])
    output = data["v(op)"] - data["v(on)"]
    keep = t >= stop - period - step / 2
    t, output = t[keep], output[keep]
    fundamental = np.mean([abs(tones.phasor(t, output, f, period)) for f in (f1, f2)])
    third = np.mean([abs(tones.phasor(t, output, f, period))
                     for f in (2 * f1 - f2, 2 * f2 - f1)])
    p_in = tones.source_dbm(emf, 100.0)
    return tones.intercept_dbm(p_in, fundamental, third), (f1, f2)


# ---------------------------------------------------------------- test mode
def oscillation_deck(osdi, temp, cases, stop, step):
    lines = [preamble("tflna model: test-mode oscillation", osdi, temp)]
    for name, values, settings in cases:
        lines += instance(name, values, settings,
                          [f"Rsp_{name} ip_{name} 0 1e12",
                           f"Rsn_{name} in_{name} 0 1e12"])
    probes = " ".join(tank_probes(name) for name, _, _ in cases)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"linearize {probes}",
              f"wrdata model_osc.dat {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_probes(name):
    """The model's own tank nodes, which ngspice names instance#node."""
    return f"v(n{name}#tp) v(n{name}#tn)"
