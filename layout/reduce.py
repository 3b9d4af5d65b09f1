#!/usr/bin/env python3
# ============================================================================
# reduce.py  reduced RC netlist from Magic's extraction of a block
# ============================================================================

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

# ---------------------------------------------------------------- bounds
SHORT_OHM   = 0.01      # resistors below this are shorted
FINGER_OHM  = 20.0      # parallel MOS fingers within this of a seed are one device
BAR_OHM     = 0.25      # taps whose outside neighbours lie within this hang from one bar
DROP        = 1e-4      # share of both ends' conductance below which a mesh resistor goes
WEIGHT      = 0.05      # DC weight below which no capacitance is spread
FLOOR       = 1e-17     # farad below which a capacitor is dropped
OPEN_OHM    = 1e6       # resistors above this are left out of tap distances

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
AREAS = {"ad": "p", "as": "p", "pd": "u", "ps": "u"}


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


# ---------------------------------------------------------------- netlist
class Netlist:
    def __init__(self, name, ports):
        self.name, self.ports = name, list(ports)
        self.resistors = []     # (a, b, ohm)
        self.capacitors = []    # (a, b, farad)
        self.devices = []       # (name, nodes, model, {key: text})
        self.comments = []

    def capacitance(self):
        return sum(farad for _, _, farad in self.capacitors)

    def nodes(self):
        found = set(self.ports)
        for a, b, _ in self.resistors + self.capacitors:
            found.update((a, b))
        for _, nodes, _, _ in self.devices:
            found.update(nodes)
        return found


def read(path):
    with open(path) as handle:
        raw = handle.read().splitlines()

    # continuation lines
    lines = []
    for line_number, text in enumerate(raw, 1):
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((line_number, text))

    netlist, ended = None, False
    for line_number, text in lines:
        where = f"{path}:{line_number}"
        fields = text.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{where}: a second .subckt")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt with no ports")
            netlist = Netlist(fields[1], fields[2:])
        elif head == ".ends":
            if netlist is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            ended = True
        elif head == ".end":
            break
        elif netlist is None or ended:
            raise NetlistError(f"{where}: '{fields[0]}' outside the subcircuit")
        elif head[0] in "rc":
            if len(fields) != 4:
                raise NetlistError(f"{where}: expected 'NAME a b value', got '{text.strip()}'")
            value = number(fields[3], where)
            if value <= 0:
                raise NetlistError(f"{where}: {fields[0]} is not positive")
            target = netlist.resistors if head[0] == "r" else netlist.capacitors
            target.append((fields[1], fields[2], value))
        elif head[0] == "x":
            split = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            if split < 4:
                raise NetlistError(f"{where}: instance with fewer than two nodes")
            params = {}
            for item in fields[split:]:
                key, sep, value = item.partition("=")
                if not sep or not key or not value:
                    raise NetlistError(f"{where}: parameter '{item}' is not KEY=VALUE")
                params[key.lower()] = value
            netlist.devices.append((fields[0], fields[1:split - 1], fields[split - 1], params))
        else:
            raise NetlistError(f"{where}: element '{fields[0]}' is not R, C or X")

    if netlist is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt")
    return netlist


def write(netlist, path):
    with open(path, "w") as out:
        for line in netlist.comments:
            out.write(f"* {line}\n")
        out.write(f".subckt {netlist.name} {' '.join(netlist.ports)}\n")
        for name, nodes, model, params in netlist.devices:
            items = " ".join(f"{k}={v}" for k, v in params.items())
            out.write(f"{name} {' '.join(nodes)} {model} {items}".rstrip() + "\n")
        for index, (a, b, ohm) in enumerate(netlist.resistors):
            out.write(f"Rr{index} {a} {b} {ohm:.6g}\n")
        for index, (a, b, farad) in enumerate(netlist.capacitors):
            out.write(f"Cr{index} {a} {b} {farad:.6g}\n")
        out.write(f".ends {netlist.name}\n")


# ---------------------------------------------------------------- node sets
class Union:
    """Union-find that keeps the best-ranked name as each set's root."""

    def __init__(self, rank):
        self.parent, self.rank = {}, rank

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            if self.rank(b) < self.rank(a):
                a, b = b, a
            self.parent[b] = a


def naming(ports):
    """Ports first, then ground, then bare net names (Magic's labels), then pieces."""
    ports = set(ports)

    def rank(node):
        if node in ports:
            return (0, 0, node)
        if node == "0":
            return (1, 0, node)
        return (2 if "__" not in node else 3, len(node), node)
    return rank


class Distances:
    """Effective resistance between two nodes of one net."""

    def __init__(self, edges):
        self.edges = edges
        self.groups = Union(lambda n: n)
        for a, b in edges:
            self.groups.join(a, b)
        self.members = defaultdict(set)
        for pair in edges:
            for node in pair:
                self.members[self.groups.find(node)].add(node)
        self.cache = {}

    def solve(self, root):
        members = sorted(self.members[root])
        index = {n: i for i, n in enumerate(members)}
        laplacian = np.zeros((len(members), len(members)))
        for (a, b), g in self.edges.items():
            if a in index:
                i, j = index[a], index[b]
                laplacian[i, i] += g
                laplacian[j, j] += g
                laplacian[i, j] -= g
                laplacian[j, i] -= g
        # the first node grounded, so the rest is positive definite
        impedance = np.zeros_like(laplacian)
        impedance[1:, 1:] = np.linalg.inv(laplacian[1:, 1:])
        self.cache[root] = (index, impedance)

    def __call__(self, a, b):
        if a == b:
            return 0.0
        root = self.groups.find(a)
        if root != self.groups.find(b) or a not in self.members[root]:
            return float("inf")
        if root not in self.cache:
            self.solve(root)
        index, z = self.cache[root]
        i, j = index[a], index[b]
        return z[i, i] + z[j, j] - 2 * z[i, j]


# ---------------------------------------------------------------- devices
def is_mos(model):
    return MOS.fullmatch(model.lower()) is not None


def quiet(model, position):
    """Terminals that carry no DC current: MOS gate and bulk, resistor and npn substrate."""
    model = model.lower()
    if is_mos(model):
        return position in (1, 3)
    if model.startswith(("rppd", "rhigh", "rsil")):
        return position == 2
    if model.startswith("npn13g2"):
        return position == 3
    return False


def mos_key(model, params):
    return (model,) + tuple(sorted((k, v) for k, v in params.items() if k not in AREAS and k != "m"))


def swap_ends(params):
    params = dict(params)
    for x, y in (("ad", "as"), ("pd", "ps")):
        params[x], params[y] = params.get(y, "0"), params.get(x, "0")
    return params


def merge_fingers(devices, merged, nets, resistors, finger, bar):
    """Parallel MOS fingers within finger ohm of a seed, on drain and source, go onto one finger's nodes.

    The central finger's taps take the cluster, so that no trunk resistance
    is bypassed. Taps that hang from one bar are joined instead, as their
    strips to it are in parallel.
    """
    edges, neighbours = defaultdict(float), defaultdict(set)
    for a, b, ohm in resistors:
        if ohm < OPEN_OHM and "0" not in (a, b):
            a, b = merged.find(a), merged.find(b)
            if a != b:
                edges[tuple(sorted((a, b)))] += 1.0 / ohm
                neighbours[a].add(b)
                neighbours[b].add(a)
    distance = Distances(edges)

    def on_bar(taps):
        outside = set().union(*(neighbours[t] for t in taps)) - taps
        return all(distance(x, y) <= bar for x in outside for y in outside)

    groups, result = defaultdict(list), []
    for name, nodes, model, params in devices:
        if not is_mos(model) or len(nodes) != 4:
            result.append((name, nodes, model, params))
            continue
        d, g, s, b = (merged.find(n) for n in nodes)
        if nets.find(d) > nets.find(s):
            d, s, params = s, d, swap_ends(params)
        key = mos_key(model, params) + tuple(nets.find(n) for n in (d, g, s, b))
        groups[key].append((name, [d, g, s, b], model, params))

    for fingers in groups.values():
        left = list(fingers)
        while left:
            seed = left.pop(0)
            cluster = [seed] + [f for f in left
                                if max(distance(seed[1][i], f[1][i]) for i in (0, 2)) <= finger]
            for f in cluster[1:]:
                left.remove(f)
            centre = min(cluster, key=lambda f: sum(distance(f[1][i], o[1][i])
                                                    for o in cluster for i in (0, 2)))
            for i in (0, 2):
                taps = {f[1][i] for f in cluster}
                if len(taps) > 1 and on_bar(taps):
                    for tap in taps:
                        merged.join(centre[1][i], tap)
            result += [(name, centre[1], model, params) for name, _, model, params in cluster]
    return result


def join_parallel(devices, rank):
    """MOS on the same nodes become one device with m copies of their mean areas."""
    joined, order = {}, []
    for name, nodes, model, params in devices:
        if not (is_mos(model) and len(nodes) == 4):
            order.append(name)
            joined[name] = [name, nodes, model, dict(params), []]
            continue
        d, g, s, b = nodes
        if rank(d) > rank(s):
            nodes, params = [s, g, d, b], swap_ends(params)
        key = mos_key(model, params) + tuple(nodes)
        if key not in joined:
            joined[key] = [name, nodes, model, dict(params), []]
            order.append(key)
        copies = number(params.get("m", "1"), name)
        joined[key][4].append((copies, {k: number(params.get(k, "0"), name) for k in AREAS}))

    result = []
    for key in order:
        name, nodes, model, params, parts = joined[key]
        if len(parts) > 1:
            copies = sum(c for c, _ in parts)
            for k, unit in AREAS.items():
                params[k] = spice(sum(c * areas[k] for c, areas in parts) / copies, unit)
            params["m"] = f"{copies:g}"
        result.append((name, nodes, model, params))
    return result


# ---------------------------------------------------------------- networks
def floating_series(capacitors, merged, nets, floating):
    """Floating pieces taken out of the capacitance matrix exactly, by its Schur complement.

    Returns the capacitors with each piece replaced by series couplings between
    its neighbours, and the capacitance that this takes off the total.
    """
    plain, touching = [], []
    for a, b, farad in capacitors:
        a, b = merged.find(a), merged.find(b)
        (touching if a in floating or b in floating else plain).append((a, b, farad))
    if not touching:
        return plain, 0.0

    # one potential a piece
    def node(n):
        return ("piece", nets.find(n)) if n in floating else n
    names = {node(n) for a, b, _ in touching for n in (a, b)}
    inner = sorted((n for n in names if isinstance(n, tuple)), key=str)
    outer = sorted((n for n in names if not isinstance(n, tuple)), key=str)
    index = {n: i for i, n in enumerate(inner + outer)}
    matrix = np.zeros((len(index), len(index)))
    before = 0.0
    for a, b, farad in touching:
        i, j = index[node(a)], index[node(b)]
        if i != j:
            before += farad
            matrix[i, i] += farad
            matrix[j, j] += farad
            matrix[i, j] -= farad
            matrix[j, i] -= farad
    count = len(inner)
    reduced = matrix[count:, count:] - matrix[count:, :count] @ np.linalg.solve(
        matrix[:count, :count], matrix[:count, count:])
    after = 0.0
    for i in range(len(outer)):
        for j in range(i + 1, len(outer)):
            if reduced[i, j] < 0:
                plain.append((outer[i], outer[j], -reduced[i, j]))
                after -= reduced[i, j]
    return plain, before - after


def eliminate(graph, waiting, rank):
    """Schur complement at DC, fewest new resistors first, while it adds no more than it removes."""
    def growth(node):
        near = list(graph[node])
        missing = sum(1 for i, k in enumerate(near) for l in near[i + 1:] if l not in graph[k])
        return missing - len(near)

    waiting = set(waiting)
    cost = {n: growth(n) for n in waiting}
    steps = []
    while waiting:
        node = min(waiting, key=lambda n: (cost[n], rank(n)))
        if cost[node] > 0:
            break
        waiting.remove(node)
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        steps.append((node, {k: g / total for k, g in neighbours.items()}))
        items = list(neighbours.items())
        for k, _ in items:
            del graph[k][node]
        for i, (k, gk) in enumerate(items):
            for l, gl in items[i + 1:]:
                graph[k][l] += gk * gl / total
                graph[l][k] += gk * gl / total
        for k in neighbours:
            if k in waiting:
                cost[k] = growth(k)
    return steps, waiting


# ---------------------------------------------------------------- reduction
def reduce(netlist, short=SHORT_OHM, finger=FINGER_OHM, bar=BAR_OHM, drop=DROP,
           weight=WEIGHT, spread="plates", floor=FLOOR):
    rank = naming(netlist.ports)
    stats = {"nodes_in": len(netlist.nodes()), "resistors_in": len(netlist.resistors),
             "capacitors_in": len(netlist.capacitors), "devices_in": len(netlist.devices),
             "farad_in": netlist.capacitance()}

    # resistors under the short bound shorted
    merged = Union(rank)
    for a, b, ohm in netlist.resistors:
        if ohm < short:
            merged.join(a, b)

    # nets: resistor-connected pieces, Magic's ground resistors on floating metal left out
    nets = Union(rank)
    for a, b, _ in netlist.resistors:
        if "0" not in (a, b):
            nets.join(a, b)

    # shorted dummies dropped, as LVS drops them
    devices = [d for d in netlist.devices
               if not (is_mos(d[2]) and len({nets.find(n) for n in d[1]}) == 1)]
    stats["dummies"] = len(netlist.devices) - len(devices)
    if finger > 0:
        devices = merge_fingers(devices, merged, nets, netlist.resistors, finger, bar)

    # floating metal: nets with no port and no device terminal
    every = {merged.find(n) for n in netlist.nodes()}
    touched = {nets.find(merged.find(p)) for p in netlist.ports}
    for _, nodes, _, _ in devices:
        touched.update(nets.find(merged.find(n)) for n in nodes)
    floating = {n for n in every if n != "0" and nets.find(n) not in touched}
    every -= floating

    graph = defaultdict(lambda: defaultdict(float))
    for a, b, ohm in netlist.resistors:
        a, b = merged.find(a), merged.find(b)
        if a != b and a not in floating and b not in floating:
            graph[a][b] += 1.0 / ohm
            graph[b][a] += 1.0 / ohm

    # kept: ports, ground, terminals that carry current, bare net names (the probes)
    kept = {merged.find(p) for p in netlist.ports} | {"0"}
    for _, nodes, model, _ in devices:
        kept.update(merged.find(n) for i, n in enumerate(nodes) if not quiet(model, i))
    kept.update(n for n in every if "__" not in n)
    pieces = Union(rank)
    for a in graph:
        for b in graph[a]:
            if "0" not in (a, b):
                pieces.join(a, b)
    anchored = {pieces.find(n) for n in kept}
    for node in sorted(every, key=rank):
        if pieces.find(node) not in anchored:
            kept.add(node)
            anchored.add(pieces.find(node))

    steps, left = eliminate(graph, every - kept, rank)
    stats["inner_kept"] = len(left)

    # mesh conductances below the relative bound at both ends
    totals = {n: sum(graph[n].values()) for n in graph}
    resistors = []
    for a in sorted(graph, key=rank):
        for b, g in graph[a].items():
            if rank(a) < rank(b) and g >= drop * min(totals[a], totals[b]):
                resistors.append((a, b, 1.0 / g))

    # DC weights of every eliminated node on the kept ones
    weights = {}
    for node, share in reversed(steps):
        total = defaultdict(float)
        for k, w in share.items():
            for target, v in weights.get(k, {k: 1.0}).items():
                total[target] += w * v
        big = {k: w for k, w in total.items() if w >= weight}
        big = big or dict([max(total.items(), key=lambda item: item[1])])
        weights[node] = {k: w / sum(big.values()) for k, w in big.items()}

    # quiet terminals onto the kept node of largest weight
    def place(node):
        node = merged.find(node)
        if node not in weights:
            return node
        return max(weights[node].items(), key=lambda item: (item[1], rank(item[0])))[0]
    devices = join_parallel([(name, [place(n) for n in nodes], model, params)
                             for name, nodes, model, params in devices], rank)

    # capacitance spread by the DC weights on nets that carry a capacitor plate, as the
    # bank's current runs there, and gathered at one hub (port or label) on the others
    plates = {nets.find(merged.find(n)) for _, nodes, model, _ in devices
              if model.lower().startswith("cap_") for n in nodes}
    chosen = {"plates": plates, "all": None, "none": set()}[spread]
    hubs = {}
    for node in sorted(kept, key=rank):
        hubs.setdefault(nets.find(node), node)
    capacitors, series = floating_series(netlist.capacitors, merged, nets, floating)
    caps, inside = defaultdict(float), 0.0
    for a, b, farad in capacitors:
        ends = [weights.get(n, {n: 1.0}) if chosen is None or nets.find(n) in chosen
                else {hubs[nets.find(n)]: 1.0} for n in (merged.find(a), merged.find(b))]
        for k, wk in ends[0].items():
            for l, wl in ends[1].items():
                if k == l:
                    inside += farad * wk * wl
                else:
                    caps[tuple(sorted((k, l), key=rank))] += farad * wk * wl

    reduced = Netlist(netlist.name, netlist.ports)
    reduced.devices = devices
    reduced.resistors = resistors
    reduced.capacitors = [(a, b, farad) for (a, b), farad in sorted(caps.items()) if farad >= floor]
    stats.update({"nodes_out": len(reduced.nodes()), "resistors_out": len(resistors),
                  "capacitors_out": len(reduced.capacitors), "devices_out": len(devices),
                  "farad_out": reduced.capacitance(), "farad_inside": inside,
                  "farad_series": series,
                  "farad_floor": sum(farad for farad in caps.values() if farad < floor)})
    return reduced, stats


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce Magic's RC extraction of a block.")
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    parser.add_argument("--short", type=float, default=SHORT_OHM, help="ohm shorted outright")
    parser.add_argument("--finger", type=float, default=FINGER_OHM,
                        help="ohm between parallel MOS fingers' taps that are merged (0: none)")
    parser.add_argument("--bar", type=float, default=BAR_OHM,
                        help="ohm across a bar whose fingers' taps are joined")
    parser.add_argument("--drop", type=float, default=DROP,
                        help="mesh conductance dropped below this share of both ends' total")
    parser.add_argument("--weight", type=float, default=WEIGHT,
                        help="DC weight below which no capacitance is spread")
    parser.add_argument("--floor", type=float, default=FLOOR, help="farad below which a capacitor goes")
    parser.add_argument("--spread", choices=["plates", "all", "none"], default="plates",
                        help="nets whose capacitance is spread by DC weight, not gathered at a hub")
    args = parser.parse_args(argv)

    try:
        netlist = read(args.extracted)
        reduced, stats = reduce(netlist, args.short, args.finger, args.bar, args.drop,
                                args.weight, args.spread, args.floor)
    except NetlistError as error:
        sys.exit(f"reduce: {error}")

    reduced.comments = [
        f"{netlist.name}, reduced from {args.extracted} by layout/reduce.py",
        f"short {args.short:g} ohm, finger {args.finger:g} ohm, bar {args.bar:g} ohm, "
        f"drop {args.drop:g}, weight {args.weight:g}, spread on {args.spread}, floor {args.floor:g} F",
    ]
    write(reduced, args.reduced)
    print(f"reduce: nodes {stats['nodes_in']} -> {stats['nodes_out']}, "
          f"resistors {stats['resistors_in']} -> {stats['resistors_out']}, "
          f"capacitors {stats['capacitors_in']} -> {stats['capacitors_out']}, "
          f"devices {stats['devices_in']} -> {stats['devices_out']}")
    print(f"reduce: {stats['dummies']} shorted dummies dropped, "
          f"{stats['inner_kept']} inner nodes kept to avoid fill-in")
    print(f"reduce: capacitance {stats['farad_in'] * 1e15:.1f} fF -> {stats['farad_out'] * 1e15:.1f} fF "
          f"({stats['farad_series'] * 1e15:.1f} fF less where floating metal was put in series, "
          f"{stats['farad_inside'] * 1e15:.1f} fF between points of one node, "
          f"{stats['farad_floor'] * 1e15:.1f} fF in capacitors under the floor)")
    print(f"wrote {args.reduced}")


if __name__ == "__main__":
    main()
