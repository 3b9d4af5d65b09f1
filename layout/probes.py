#!/usr/bin/env python3
# ============================================================================
# probes.py  bench probes inside the extracted core
# ============================================================================
# LVS cannot tell the units of one bank bit apart, so Magic names most of
# them by position. The bank switches are therefore found by their gates in
# the extraction that the benches simulate, never from a typed list.

import argparse
import re
import sys
from pathlib import Path

NETLIST = Path("build/extracted/core_reduced.spice")
PREFIX  = "xdut.xcore."
GATE    = re.compile(r"xbank_g[0-3]")
DRAIN   = re.compile(r"xdac_d(fix|q[0-3]|c[0-3]|t[0-3]|test|lim)")


class ProbeError(ValueError):
    pass


def cards(path):
    """Device cards of a flat netlist, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProbeError(f"{path}: cannot read the extracted netlist ({error.strerror})") from error
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def base(net):
    """The net a tap belongs to: Magic's piece suffix is dropped."""
    return net.split("__")[0]


def bank_switches(path=NETLIST):
    """(drain, source, gate) of every bank switch device, as the flat nodes
    that its terminals sit on. A unit whose fingers were merged into more
    than one device gives each of them."""
    found, units = set(), set()
    for card in cards(path):
        words = card.split()
        if len(words) < 6 or not words[0].lower().startswith("x") \
                or words[5] != "sg13_lv_nmos" or not GATE.fullmatch(words[2]):
            continue
        found.add((words[1], words[3], words[2]))
        units.add(tuple(sorted((base(words[1]), base(words[3])))))
    if len(units) != 15:
        raise ProbeError(f"{path}: {len(units)} bank units found, 15 expected")
    return sorted(found)


def dac_drains(path=NETLIST):
    """Every DAC copy's drain, by the label point that keeps its schematic
    name in flat form."""
    found = set()
    for card in cards(path):
        for word in card.split()[1:]:
            if DRAIN.fullmatch(word):
                found.add(word)
    if len(found) != 15:
        raise ProbeError(f"{path}: {len(found)} DAC drains found, 15 expected")
    return sorted(found)


def vector(net):
    return f"v({PREFIX}{net})"


def bank_vectors(path=NETLIST):
    nets = []
    for drain, source, gate in bank_switches(path):
        nets += [drain, source, gate]
    return list(dict.fromkeys(vector(net) for net in nets))


def script(path=NETLIST):
    """ngspice script that sets the bank and dac probe lists."""
    def wrapped(name, vectors):
        lines = [f"set {name} = ( {vectors[0]}"]
        lines += [f"+ {item}" for item in vectors[1:]]
        lines[-1] += " )"
        return lines
    dac = ["v(vdd)"] + [vector(net) for net in dac_drains(path)]
    return "\n".join(["*ng_script", ".control",
                      *wrapped("bank", bank_vectors(path)),
                      *wrapped("dac", dac),
                      ".endc", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Probe lists of the extracted core.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("script", type=Path)
    args = parser.parse_args(argv)
    try:
        args.script.write_text(script(args.netlist))
    except ProbeError as error:
        sys.exit(f"probes: {error}")
    print(f"wrote {args.script}")


if __name__ == "__main__":
    main()
