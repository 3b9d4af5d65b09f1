# ============================================================================
# blocks.py  block decks and their admittances at one corner
# ============================================================================

import re
from dataclasses import dataclass, field

import numpy as np

from charac import netlist, spice, tones
from charac.spice import SimError

SWEEP      = (1.0e9, 2.6e9, 321)    # start, stop, points
CODES      = list(range(16))
PAIR_QCODES = [0, 4, 12, 15]        # more pair currents at ccode 8
INPUT_AMPS  = [0.010, 0.020, 0.040] # per side at the pad, V
OUTPUT_AMPS = [0.010, 0.020, 0.040] # per side at the tank, V
PAIR_AMPS   = [0.020, 0.080, 0.160] # per side at the tank, V
TEST_AMPS   = [0.080, 0.160, 0.240]
CYCLES_SETTLE = 24
CYCLES_WINDOW = 8
STEPS_PER_CYCLE = 64

# The stages compress by 1 to 3 % over their sine amplitudes, which the
# default tolerance would blur.
STAGE_OPTIONS = ".options reltol=1e-5\n"

# The core is one block, drawn and extracted, with its wiring outside. The
# limiter's transistors are found in the netlist by their collector on the
# tank and their base on the limiter's net, since the extraction renumbers
# the devices. The pair's own current is read at the tank ports.
LIMIT_BASE = re.compile(r"xpair_l[pn]")

BLOCKS = {
    "core":   {"bias", "cparasitic", "core", "lshift"},
    "input":  {"bias", "lna_in", "lshift"},
    "output": {"bias", "lna_out", "cml2cmos", "div16"},
}
NODESETS = {
    "bias":    ["v(xpart.vref_in)=0.8", "v(xpart.vref_out)=0.8"],
    "core":    ["v(xpart.xcore.vbq)=0.8"],
    "lna_out": ["v(outp)=1.07", "v(outn)=1.07"],
}

# Every operating point of the extracted core needs gmin stepping. The
# first plain Newton pass met a singular matrix in the rppd chains of the
# base feeds at slow_cold, and from vbq alone gmin stepping failed there
# too, so the core's decks start from the bases and skip that pass.
BASES = ("xpair_bp", "xpair_bn", "xdac_br")
BASE_START = 0.8
CORE_OPTIONS = ".options noopiter"


# ---------------------------------------------------------------- fixture
def fixture(corner, block, params):
    top = netlist.subckts(spice.TOP.read_text())["tflna"]
    keep = BLOCKS[block]
    ports, text = netlist.variant(top, f"{block}_part", keep)
    nodes = ["0" if port == "vss" else port for port in ports]
    nodesets = [entry for model in sorted(keep)
                for entry in NODESETS.get(model, [])]
    if "core" in keep:
        core = netlist.subckts(corner.netlist.read_text()).get("core")
        if core is None:
            raise SimError(f"{corner.netlist}: no core subcircuit")
        nodesets += [f"v({core_node(core, net)})={BASE_START}" for net in BASES]
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    lines = [corner.preamble(f"tflna model: {block} block"),
             text,
             f".param {settings}",
             "Vdd    vdd   0     {vdd}",
             "Vddd   vddd  0     {vddd}",
             "Bref   iref  0     I = iref27*(temper+273.15)/300.15",
             "Rref   iref  0     10meg",
             "Vtest  test  0     {vddd*test}"]
    for bit in range(4):
        lines.append(f"Vc{bit} c{bit} 0 {{vddd*(floor(ccode/{2 ** bit})"
                     f"-2*floor(ccode/{2 ** (bit + 1)}))}}")
        lines.append(f"Vq{bit} q{bit} 0 {{vddd*(floor(qcode/{2 ** bit})"
                     f"-2*floor(qcode/{2 ** (bit + 1)}))}}")
    lines.append(f"Xpart {' '.join(nodes)} {block}_part")
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    if "core" in keep:
        lines.append(CORE_OPTIONS)
    lines.append(".options itl1=500")
    return "\n".join(lines) + "\n"


def core_node(core, net):
    """Simulator name of a core net given in flat form (xpair_bp): the
    extraction's own net, or the net inside the instance in a schematic."""
    used = {word.lower() for line in core.lines for word in netlist.words(line)[1:]}
    if net in used:
        return f"xpart.xcore.{net}"
    instance, _, inner = net.partition("_")
    if any(netlist.words(line)[0].lower() == instance for line in core.lines):
        return f"xpart.xcore.{instance}.{inner}"
    raise SimError(f"the core holds no net {net}")


def control(body):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      *body, ".endc", ".end"])


def ac_line():
    start, stop, points = SWEEP
    return f"ac lin {points} {start:.6g} {stop:.6g}"


TANK_DRIVE = ["Vtp    tp    0     dc {vdd} ac 0.5",
              "Vtn    tn    0     dc {vdd} ac -0.5"]
TANK_SINE  = ["Vtp    tp    0     dc {vdd} sin({vdd} {amp} {freq})",
              "Vtn    tn    0     dc {vdd} sin({vdd} {-amp} {freq})"]


# ---------------------------------------------------------------- small signal
def core_points(test):
    if test:
        return [(8, code) for code in CODES]
    return [(8, code) for code in CODES] + [(q, 8) for q in PAIR_QCODES]


def limiter_probes(corner):
    """Collector current probes of the limiter's transistors, the tp side
    first, from the core in the corner's netlist."""
    cells = netlist.subckts(corner.netlist.read_text())
    sides = {"tp": [], "tn": []}
    for path, model, nodes in netlist.devices(cells, "core"):
        if model == "npn13g2" and len(nodes) == 4 and nodes[0] in sides \
                and LIMIT_BASE.fullmatch(nodes[1]):
            sides[nodes[0]].append(f"@q.xpart.xcore.{path}.qnpn13g2[ic]")
    if not sides["tp"] or len(sides["tp"]) != len(sides["tn"]):
        raise SimError(f"{corner.netlist}: limiter transistors {len(sides['tp'])} "
                       f"and {len(sides['tn'])} a side")
    return sides["tp"] + sides["tn"]


def core_deck(corner, test, probes=()):
    """The core's tp-tn admittance at each point, and the DC current into
    the tank ports with, in test mode, the limiter's share of it."""
    body = []
    for qcode, ccode in core_points(test):
        body += [f"alterparam qcode={qcode}", f"alterparam ccode={ccode}",
                 "reset", "op",
                 "let tank_p = i(vtp)", "let tank_n = i(vtn)",
                 f"echo coredc {qcode} {ccode} $&tank_p $&tank_n "
                 + " ".join(f"$&{probe}" for probe in probes),
                 ac_line(),
                 f"wrdata core_q{qcode}_c{ccode}.dat i(vtp) i(vtn)"]
    return fixture(corner, "core", {"ccode": 0, "qcode": 8, "test": int(test)}) + \
        "\n".join(TANK_DRIVE) + "\n" + control(body)


def input_deck(corner):
    sources = ["Vip    inp   0     dc 0 ac 0",
               "Vin    inn   0     dc 0 ac 0",
               "Vtp    tp    0     dc {vdd} ac 0",
               "Vtn    tn    0     dc {vdd} ac 0"]
    body = []
    for test in (0, 1):
        body += [f"alterparam test={test}", "reset"]
        for port, (plus, minus) in (("pad", ("vip", "vin")),
                                    ("tank", ("vtp", "vtn"))):
            body += [f"alter {plus} ac=0.5", f"alter {minus} ac=-0.5",
                     ac_line(),
                     f"wrdata input_t{test}_{port}.dat i(vip) i(vin) i(vtp) i(vtn)",
                     f"alter {plus} ac=0", f"alter {minus} ac=0"]
    return fixture(corner, "input", {"ccode": 8, "qcode": 8, "test": 0}) + \
        "\n".join(sources) + "\n" + control(body)


def output_deck(corner):
    sources = ["Vtp    tp    0     dc {vdd} ac 0",
               "Vtn    tn    0     dc {vdd} ac 0",
               "Vop    xop   0     dc 0 ac 0",
               "Von    xon   0     dc 0 ac 0",
               "Cop    xop   outp  1u",
               "Con    xon   outn  1u"]
    body = []
    for port, (plus, minus) in (("tank", ("vtp", "vtn")),
                                ("out", ("vop", "von"))):
        body += [f"alter {plus} ac=0.5", f"alter {minus} ac=-0.5", ac_line(),
                 f"wrdata output_{port}.dat i(vtp) i(vtn) i(vop) i(von) "
                 "v(xpart.xout.bp) v(xpart.xout.bn)",
                 f"alter {plus} ac=0", f"alter {minus} ac=0"]
    return fixture(corner, "output", {"ccode": 8, "qcode": 8, "test": 0}) + \
        "\n".join(sources) + "\n" + control(body)


# ---------------------------------------------------------------- large signal
def sine_control(stem, amps, freq, probes, settings=()):
    period = 1 / freq
    stop = (CYCLES_SETTLE + CYCLES_WINDOW) * period
    start = CYCLES_SETTLE * period
    step = period / STEPS_PER_CYCLE
    body = []
    for k, amp in enumerate(amps):
        body += [*settings, f"alterparam amp={amp}", "reset",
                 f"tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}",
                 "linearize " + " ".join(probes),
                 f"wrdata {stem}_a{k}.dat " + " ".join(probes)]
    return control(body)


def stage_sine_deck(corner, freq, block, sources, amps, probes):
    params = {"ccode": 8, "qcode": 8, "test": 0, "amp": amps[0],
              "freq": f"{freq:.6g}"}
    return fixture(corner, block, params) + STAGE_OPTIONS + \
        "\n".join(sources) + "\n" + \
        sine_control(f"{block}_sine", amps, freq, probes)


def input_sine_deck(corner, freq):
    return stage_sine_deck(corner, freq, "input",
                           ["Vip    inp   0     dc 0 sin(0 {amp} {freq})",
                            "Vin    inn   0     dc 0 sin(0 {-amp} {freq})",
                            "Vtp    tp    0     dc {vdd}",
                            "Vtn    tn    0     dc {vdd}"],
                           INPUT_AMPS, ["i(vtp)", "i(vtn)"])


def output_sine_deck(corner, freq):
    return stage_sine_deck(corner, freq, "output",
                           [*TANK_SINE,
                            "Vop    xop   0     dc 0",
                            "Von    xon   0     dc 0",
                            "Cop    xop   outp  1u",
                            "Con    xon   outn  1u"],
                           OUTPUT_AMPS, ["i(vop)", "i(von)"])


def core_sine_deck(corner, freq, test, ccode, amps):
    params = {"ccode": ccode, "qcode": 8, "test": int(test), "amp": amps[0],
              "freq": f"{freq:.6g}"}
    stem = f"core_sine_t{int(test)}_c{ccode}"
    return fixture(corner, "core", params) + \
        "\n".join(TANK_SINE) + "\n" + \
        sine_control(stem, amps, freq, ["i(vtp)", "i(vtn)"])


# ---------------------------------------------------------------- reduction
def differential(data, plus, minus):
    """Differential current into the block, (i_p - i_n) / 2, from the
    branch currents of the two sources that hold its nodes."""
    return -(data[plus] - data[minus]) / 2


@dataclass
class Blocks:
    """Differential admittances against frequency (1 V differential drive)
    and the figures of the large-signal runs. The core's admittance holds
    the bank, the pair and the wiring together."""
    f: np.ndarray
    core: dict = field(default_factory=dict)        # (test, q, c) -> Y
    pair_current: dict = field(default_factory=dict)   # (test, q, c) -> A a side
    limit_current: dict = field(default_factory=dict)  # (1, q, c) -> A a side
    input: dict = field(default_factory=dict)       # (test, "y11".."y22") -> Y
    output: dict = field(default_factory=dict)      # "y11".."y22", "tap" -> Y
    input_sine: list = field(default_factory=list)  # (amp, fundamental current)
    output_sine: list = field(default_factory=list)
    core_sine: dict = field(default_factory=dict)   # (test, c) -> [(amp, Y)]
    sine_freq: float = 0.0


def read_core(folder, log, test, blocks, limiters=0):
    """Admittance and currents of every point. The tank ports carry the
    pair's and the limiter's collector currents and nothing else at DC."""
    rows = spice.echoed(log, "coredc")
    points = core_points(test)
    if len(rows) != len(points) or rows.shape[1] != 4 + limiters:
        raise SimError(f"{folder}: {len(rows)} operating points of "
                       f"{rows.shape[1] - 2} currents, {len(points)} of "
                       f"{2 + limiters} expected")
    for (qcode, ccode), row in zip(points, rows):
        if (row[0], row[1]) != (qcode, ccode):
            raise SimError(f"{folder}: operating point out of order")
        key = (int(test), qcode, ccode)
        tank = -(row[2] + row[3]) / 2
        limit = float(np.sum(row[4:])) / 2
        if test:
            blocks.limit_current[key] = limit
        blocks.pair_current[key] = tank - limit
        f, data = spice.read_table(folder / f"core_q{qcode}_c{ccode}.dat",
                                   ["i(vtp)", "i(vtn)"], complex_values=True)
        blocks.f = check_grid(blocks.f, f, folder)
        blocks.core[key] = differential(data, "i(vtp)", "i(vtn)")


def read_input(folder, blocks):
    columns = ["i(vip)", "i(vin)", "i(vtp)", "i(vtn)"]
    for test in (0, 1):
        f, pad = spice.read_table(folder / f"input_t{test}_pad.dat", columns,
                                  complex_values=True)
        _, tank = spice.read_table(folder / f"input_t{test}_tank.dat", columns,
                                   complex_values=True)
        blocks.f = check_grid(blocks.f, f, folder)
        blocks.input[(test, "y11")] = differential(pad, "i(vip)", "i(vin)")
        blocks.input[(test, "y21")] = differential(pad, "i(vtp)", "i(vtn)")
        blocks.input[(test, "y12")] = differential(tank, "i(vip)", "i(vin)")
        blocks.input[(test, "y22")] = differential(tank, "i(vtp)", "i(vtn)")


def read_output(folder, blocks):
    columns = ["i(vtp)", "i(vtn)", "i(vop)", "i(von)",
               "v(xpart.xout.bp)", "v(xpart.xout.bn)"]
    f, tank = spice.read_table(folder / "output_tank.dat", columns,
                               complex_values=True)
    _, out = spice.read_table(folder / "output_out.dat", columns,
                              complex_values=True)
    blocks.f = check_grid(blocks.f, f, folder)
    blocks.output["y11"] = differential(tank, "i(vtp)", "i(vtn)")
    blocks.output["y21"] = differential(tank, "i(vop)", "i(von)")
    blocks.output["y12"] = differential(out, "i(vtp)", "i(vtn)")
    blocks.output["y22"] = differential(out, "i(vop)", "i(von)")
    blocks.output["tap"] = tank["v(xpart.xout.bp)"] - tank["v(xpart.xout.bn)"]


def read_sine(folder, stem, amps, freq, plus, minus):
    """Fundamental of the differential current at each drive amplitude."""
    found = []
    for k, amp in enumerate(amps):
        t, data = spice.read_table(folder / f"{stem}_a{k}.dat", [plus, minus])
        current = -(data[plus] - data[minus]) / 2
        found.append((amp, tones.phasor(t, current, freq)))
    return found


def check_grid(reference, f, folder):
    start, stop, points = SWEEP
    if f.size != points or abs(f[0] - start) > 1 or abs(f[-1] - stop) > 1:
        raise SimError(f"{folder}: sweep is not {points} points from "
                       f"{start:.3g} to {stop:.3g} Hz")
    if reference is not None and reference.size and not np.allclose(reference, f):
        raise SimError(f"{folder}: frequencies differ between runs")
    return f


# ---------------------------------------------------------------- runs
def small_signal(corner, folder, test_mode=False, pool=None):
    decks = [("core_normal", core_deck(corner, False)),
             ("input", input_deck(corner)),
             ("output", output_deck(corner))]
    if test_mode:
        probes = limiter_probes(corner)
        decks.insert(1, ("core_test", core_deck(corner, True, probes)))
    done = spice.run_all(folder, decks, pool)
    blocks = Blocks(f=np.array([]))
    read_core(done["core_normal"], (done["core_normal"] / "core_normal.log").read_text(),
              False, blocks)
    if test_mode:
        read_core(done["core_test"], (done["core_test"] / "core_test.log").read_text(),
                  True, blocks, len(probes))
    read_input(done["input"], blocks)
    read_output(done["output"], blocks)
    return blocks


def large_signal(corner, folder, blocks, freq, test_codes=(), pool=None):
    """Compression of both stages and of the core at freq, and the core with
    its limiter in test mode at each of test_codes."""
    decks = [("core_sine_t0_c8", core_sine_deck(corner, freq, False, 8, PAIR_AMPS)),
             ("input_sine", input_sine_deck(corner, freq)),
             ("output_sine", output_sine_deck(corner, freq))]
    decks += [(f"core_sine_t1_c{code}",
               core_sine_deck(corner, freq, True, code, TEST_AMPS))
              for code in test_codes]
    done = spice.run_all(folder, decks, pool)
    blocks.sine_freq = freq
    blocks.input_sine = read_sine(done["input_sine"], "input_sine", INPUT_AMPS,
                                  freq, "i(vtp)", "i(vtn)")
    blocks.output_sine = read_sine(done["output_sine"], "output_sine",
                                   OUTPUT_AMPS, freq, "i(vop)", "i(von)")
    blocks.core_sine[(0, 8)] = read_sine(done["core_sine_t0_c8"], "core_sine_t0_c8",
                                         PAIR_AMPS, freq, "i(vtp)", "i(vtn)")
    for code in test_codes:
        stem = f"core_sine_t1_c{code}"
        blocks.core_sine[(1, code)] = read_sine(done[stem], stem, TEST_AMPS,
                                                freq, "i(vtp)", "i(vtn)")
    return blocks
