# ============================================================================
# whole.py  transistor-level Sdd21 of the whole tflna
# ============================================================================

from charac import blocks, spice
from meas import sparams

FIXTURE = spice.ROOT / "benches" / "fixture.spice"
PORTS   = spice.ROOT / "benches" / "ports.spice"


def deck(corner, codes):
    """A differential source of 1 V EMF behind 100 ohm and a 100 ohm load
    give Sdd21 as twice the differential output, one AC run a code."""
    body = []
    for code in codes:
        body += [f"alterparam ccode={code}", "reset", blocks.ac_line(),
                 f"wrdata whole_c{code}.dat v(lp) v(ln)"]
    return "\n".join([
        corner.preamble("tflna model: transistor Sdd21 by ccode").rstrip(),
        ".param ccode=0 qcode=8 test=0",
        f".include {FIXTURE}",
        "Vtest  tests 0     {vddd*test}",
        "Vsp    sp    0     dc 0 ac 0.5",
        "Vsn    sn    0     dc 0 ac -0.5",
        "Rsp    sp    xp    50",
        "Rsn    sn    xn    50",
        "Cip    xp    inp   10n",
        "Cin    xn    inn   10n",
        "Cop    outp  lp    10n",
        "Con    outn  ln    10n",
        "Rlp    lp    0     50",
        "Rln    ln    0     50",
        blocks.control(body)]) + "\n"


def ports_deck(corner, code):
    """The gain bench's 50 ohm ports and drive at one ccode."""
    body = [blocks.ac_line(), "wrdata ac_d1.dat v(p1) v(p2) v(p3) v(p4)"]
    return "\n".join([
        corner.preamble("tflna model: ports check").rstrip(),
        f".param ccode={code} qcode=8 test=0",
        f".include {FIXTURE}",
        f".include {PORTS}",
        "Vtest  tests 0     {vddd*test}",
        blocks.control(body)]) + "\n"


def read(folder, codes):
    gains = {}
    f = None
    for code in codes:
        f, data = spice.read_table(folder / f"whole_c{code}.dat",
                                   ["v(lp)", "v(ln)"], complex_values=True)
        gains[code] = 2 * (data["v(lp)"] - data["v(ln)"])
    return f, gains


def read_ports(folder):
    mixed = sparams.load([folder / "ac_d1.dat"])
    return mixed.f, mixed.sdd21

