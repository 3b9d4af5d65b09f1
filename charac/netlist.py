# ============================================================================
# netlist.py  block variants of the top level and coil values
# ============================================================================

import re
from dataclasses import dataclass

from charac.spice import SimError

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list
    params: list         # name=value words of the .subckt line
    lines: list          # instance and element lines, continuations joined


def words(line):
    """Words of a netlist line, with a {...} expression and the name= in
    front of it kept whole."""
    found, depth = [], 0
    for word in line.split():
        if depth > 0 or (found and found[-1].endswith("=")):
            found[-1] += (" " if depth > 0 else "") + word
        else:
            found.append(word)
        depth += word.count("{") - word.count("}")
    return found


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         text.strip().lower())
    if not match:
        raise SimError(f"'{text}' is not a SPICE number")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def subckts(text):
    """Every subcircuit of a netlist, by name."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        tokens = words(line)
        if tokens[0].lower() == ".subckt":
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t],
                             [t for t in tokens[2:] if "=" in t], [])
        elif tokens[0].lower() == ".ends" and current:
            found[current.name] = current
            current = None
        elif current:
            current.lines.append(line)
    return found


def model_of(line):
    """Subcircuit name of an instance line (the last word before name=value)."""
    return [word for word in words(line) if "=" not in word][-1]


# ---------------------------------------------------------------- variants
def variant(top, name, keep):
    """The top level cut down to the instances of the named models, with tp
    and tn brought out as ports. Returns the ports and the subcircuit text."""
    body = [line for line in top.lines if model_of(line) in keep]

    # ports that the kept instances still use
    used = set()
    for line in body:
        used.update(word for word in words(line)[1:] if "=" not in word)
    ports = [port for port in top.ports if port in used]
    ports += [node for node in ("tp", "tn") if node not in ports]
    text = [f".subckt {name} {' '.join(ports + top.params)}", *body, f".ends {name}"]
    return ports, "\n".join(text) + "\n"


# ---------------------------------------------------------------- flat devices
def devices(cells, name):
    """Every leaf instance under a subcircuit as (path, model, nodes), with
    the subcircuits of cells expanded. An inner net is named by its
    instance path joined with underscores (xpair_lp), as the extraction
    names it, so a schematic and its extraction give the same nodes."""
    lookup = {cell.lower(): value for cell, value in cells.items()}
    found = []

    def walk(cell, path, mapping):
        for line in cell.lines:
            tokens = words(line)
            if tokens[0][0].lower() != "x":
                continue
            model = model_of(line).lower()
            nodes = [word.lower() for word in tokens[1:] if "=" not in word][:-1]
            flat = [mapping.get(node, "_".join(path + [node])) for node in nodes]
            child = lookup.get(model)
            here = path + [tokens[0].lower()]
            if child is None:
                found.append((".".join(here), model, flat))
            else:
                walk(child, here, dict(zip((port.lower() for port in child.ports), flat)))

    top = lookup.get(name.lower())
    if top is None:
        raise SimError(f"the netlist holds no subcircuit {name}")
    walk(top, [], {port.lower(): port.lower() for port in top.ports})
    return found


# ---------------------------------------------------------------- coil
@dataclass(frozen=True)
class Coil:
    inductance: float
    series: float
    shunt: float


def coil(netlist_text):
    """Inductance, series and shunt resistance of the coil subcircuit, a
    coil from port a to b with the series resistor on its b side."""
    cell = subckts(netlist_text).get("coil")
    if cell is None or len(cell.ports) != 2:
        raise SimError("the netlist holds no two-port coil subcircuit")
    a, b = cell.ports
    inductors = [line.split() for line in cell.lines if line[0] in "Ll"]
    resistors = [line.split() for line in cell.lines if line[0] in "Rr"]
    if len(inductors) != 1 or len(resistors) != 2:
        raise SimError("coil: one inductor and two resistors expected")
    inductor = inductors[0]
    middle = ({inductor[1], inductor[2]} - {a, b})
    series = [r for r in resistors if middle & {r[1], r[2]}]
    shunt = [r for r in resistors if {r[1], r[2]} == {a, b}]
    if len(middle) != 1 or len(series) != 1 or len(shunt) != 1:
        raise SimError("coil: not an inductor and series resistor with a "
                       "shunt resistor across both")
    return Coil(number(inductor[3]), number(series[0][3]), number(shunt[0][3]))
