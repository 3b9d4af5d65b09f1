# ============================================================================
# core.py  drawn resonator core from the kit's device cells
# ============================================================================

import json
import math
import os
import re
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
DEVICES = os.path.join(BUILD, "devices")

# ---------------------------------------------------------------- layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM1, TM2 = (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]

# size, space, lower and upper enclosure, between METALS[i] and METALS[i + 1]
VIAS = [
    ((19, 0), 0.19, 0.22, 0.05, 0.05),
    ((29, 0), 0.19, 0.22, 0.05, 0.05),
    ((49, 0), 0.19, 0.22, 0.05, 0.05),
    ((66, 0), 0.19, 0.22, 0.05, 0.05),
    ((125, 0), 0.42, 0.42, 0.10, 0.42),
    ((133, 0), 0.90, 1.06, 0.50, 0.50),
]

GRID = 0.005


# ---------------------------------------------------------------- netlist
def read_subckts(path):
    """Subcircuits of a SPICE file: name -> (ports, [(instance, nodes, model, params)])."""
    subckts, current = {}, None
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", value)
    if not match:
        raise ValueError(f"cannot read size {value!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# ---------------------------------------------------------------- device cells
class Devices:
    """Kit PCells, made once a variant through $PYTHON_EXE and read back."""

    def __init__(self, library):
        self.library = library
        self.wanted = {}
        self.cells = {}

    def want(self, pcell, **params):
        text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = f"{pcell}_{text}".replace(".", "p").replace("-", "m")
        self.wanted[name] = {"pcell": pcell, "params": params}
        return name

    def build(self):
        os.makedirs(DEVICES, exist_ok=True)
        listing = os.path.join(DEVICES, "devices.json")
        with open(listing, "w") as handle:
            json.dump(self.wanted, handle, indent=1)
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(kit, "libs.tech", "klayout"),
                   TMPDIR=DEVICES)
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), listing],
                       env=env, check=True)
        for name in self.wanted:
            source = gdstk.read_gds(os.path.join(DEVICES, name + ".gds"))
            cell = next(c for c in source.cells if c.name == name)
            self.cells[name] = cell
            self.library.add(cell)

    def fixed(self, name):
        """A cell from the kit's sg13g2_pr.gds, with the cells it holds."""
        if name not in self.cells:
            path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                "sg13g2_pr", "gds", "sg13g2_pr.gds")
            source = gdstk.read_gds(path)
            cell = next(c for c in source.cells if c.name == name)
            for child in [cell] + cell.dependencies(True):
                self.library.add(child)
            self.cells[name] = cell
        return self.cells[name]


# ---------------------------------------------------------------- drawing
def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, cell, devices):
        self.cell = cell
        self.devices = devices
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.devices.cells[name], (snap(x), snap(y))))

    def vias(self, level, x0, y0, x1, y1):
        """Via array between METALS[level] and the metal above, inside the box."""
        layer, size, space, low, high = VIAS[level]
        margin = max(low, high)

        def fit(length, gap):
            return int((length - 2 * margin + gap) // (size + gap) + 1e-6)

        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        row_space = space
        if level < 4 and columns > 3 and rows > 3:
            # arrays over 3 by 3 need 0.29 um in one direction (Vn.b1)
            row_space = 0.29
            rows = fit(y1 - y0, row_space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for via {level} in {x0},{y0},{x1},{y1}")
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * row_space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + row_space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every level from low to high over the box, joined by vias."""
        for level in range(low, high + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins.setdefault(name, []).append((layer, x0, y0, x1, y1))
        self.rect(layer, x0, y0, x1, y1)
        self.rect((layer[0], 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=layer[0], texttype=2))


# ---------------------------------------------------------------- capacitor bank
class Bank:
    """Binary MIM bank: units in columns between the tp and tn rows, drivers at the left."""

    # control band: nine tracks across every column, M3 on even and M4 on odd
    TRACK0, TRACK_PITCH, TRACK_WIDTH = 18.05, 0.6, 0.3

    def __init__(self, netlist):
        ports, body = netlist["capbank"]
        unit_ports, unit_body = netlist["capbank_unit"]
        self.devices = {name: (nodes, model, params) for name, nodes, model, params in body}
        unit = {name: (nodes, model, params) for name, nodes, model, params in unit_body}
        self.cap = unit["XCa"][2]
        self.switch = unit["XMs"][2]
        self.resistor = unit["XRa"][2]
        self.pad = self.devices["XCpad"][2]
        self.bits = {}
        for name, (nodes, model, params) in self.devices.items():
            if model == "capbank_unit":
                bit = int(re.fullmatch(r"XU(\d+)_\d+", name).group(1))
                self.bits[bit] = self.bits.get(bit, 0) + 1
        self.side = microns(self.cap["w"])
        self.pitch = self.side + 1.8
        self.order = self.interleave()

    def interleave(self):
        """Bit of each column, every bit centred on the middle column."""
        count = sum(self.bits.values())
        order = [None] * count
        for bit in sorted(self.bits, reverse=True):
            step = 2 ** (max(self.bits) - bit + 1)
            slots = list(range(step // 2 - 1, count, step))
            if len(slots) != self.bits[bit]:
                raise ValueError(f"bank bit {bit} has {self.bits[bit]} units, pattern gives {len(slots)}")
            for slot in slots:
                order[slot] = bit
        return order

    def track(self, index):
        return self.TRACK0 + index * self.TRACK_PITCH

    def track_of(self, net):
        """g_k on M3 (even tracks), gb_k and vss on M4 (odd tracks and the top one)."""
        if net == "vss":
            return 8, 3
        kind, bit = net[:-1], int(net[-1])
        return (2 * bit, 2) if kind == "g" else (2 * bit + 1, 3)

    def want(self, devices):
        side = self.cap["w"]
        self.cap_cell = devices.want("cmim", w=side, l=self.cap["l"])
        self.pad_cell = devices.want("cmim", w=self.pad["w"], l=self.pad["l"])
        self.switch_cell = devices.want("nmos", w=self.switch["w"], l=self.switch["l"],
                                        ng=int(self.switch.get("ng", 1)))
        self.resistor_cell = devices.want("rhigh", w=self.resistor["w"], l=self.resistor["l"], b=0)
        self.ptap_cell = devices.want("ptap1", w="0.78u", l="0.78u")
        span = 2.6 * 2 * len(self.bits) - 1.0
        self.ntap_cell = devices.want("ntap1", w=f"{span:g}u", l="1u")
        self.driver_cells = {}
        for name, (nodes, model, params) in self.devices.items():
            if model.startswith("sg13_lv_"):
                kind = "pmos" if model.endswith("pmos") else "nmos"
                self.driver_cells[name] = devices.want(kind, w=params["w"], l=params["l"], ng=1)

    # ------------------------------------------------------------ one column
    def column(self, canvas, x, bit):
        """One unit cell (bit None: a dummy with every node on vss)."""
        side, dummy = self.side, bit is None
        c = canvas

        # capacitors: Cb below with its bottom plate on tn, Ca above
        cb_y, ca_y = 0.6, 24.65
        c.place(self.cap_cell, x + 0.9, cb_y)
        c.place(self.cap_cell, x + 0.9, ca_y)
        mid = x + self.pitch / 2
        stack_x0, stack_x1 = mid - 3.0, mid + 3.0

        # b: source bar, stack to M5 and TopVia1 up to Cb's top plate
        c.stack(1, 3, stack_x0 - 0.4, 16.05, stack_x1 + 0.4, 17.65)
        c.rect(M5, stack_x0 - 0.4, 16.0, stack_x1 + 0.4, 22.5)
        c.vias(3, stack_x0 - 0.4, 16.05, stack_x1 + 0.4, 17.65)
        c.vias(4, stack_x0 - 0.4, 16.0, stack_x1 + 0.4, 22.5)
        c.rect(TM1, stack_x0 - 0.4, cb_y + 13.4, stack_x1 + 0.4, 22.5)

        # a: drain bar, stack to M5 joined to Ca's bottom plate
        c.stack(1, 3, stack_x0, 23.25, stack_x1, 26.6)
        c.rect(M5, stack_x0, 23.15, stack_x1, ca_y)
        c.vias(3, stack_x0, 23.25, stack_x1, 26.6)

        # switch, fingers vertical, gates joined by a poly bar below
        ng = int(self.switch.get("ng", 1))
        finger = microns(self.switch["w"]) / ng
        sx, sy = mid - (0.51 * ng + 0.3) / 2, 18.2
        c.place(self.switch_cell, sx, sy)
        bar_end = sx + 0.34 + 0.51 * (ng - 1) + 0.13
        c.rect(GATPOLY, sx + 0.34, sy - 0.58, bar_end, sy - 0.18)
        contact = sx + 0.45
        while contact + 0.16 <= bar_end - 0.07:
            c.rect(CONT, contact, sy - 0.46, contact + 0.16, sy - 0.30)
            contact += 0.36
        riser = x + 4.0
        c.rect(M1, riser - 0.05, sy - 0.53, bar_end, sy - 0.23)
        for k in range(ng + 1):
            strip = sx + 0.15 + 0.51 * k
            c.rect(M1, strip - 0.13, sy + 0.1, strip + 0.13, sy + finger - 0.1)
            bottom = sy + 0.15
            rows = int((finger - 0.3 + 0.22) // 0.41)
            for row in range(rows):
                y = bottom + row * 0.41
                c.rect(VIAS[0][0], strip - 0.095, y, strip + 0.095, y + 0.19)
            if k % 2 == 0:
                c.rect(M2, strip - 0.145, 16.1, strip + 0.145, sy + finger - 0.05)
            else:
                c.rect(M2, strip - 0.145, sy + 0.05, strip + 0.145, 24.0)

        # gate riser to its control track
        gate_net = "vss" if dummy else f"g{bit}"
        track, level = self.track_of(gate_net)
        ty = self.track(track)
        c.rect(VIAS[0][0], riser + 0.055, sy - 0.475, riser + 0.245, sy - 0.285)
        c.rect(M2, riser, min(ty - 0.15, sy - 0.53), riser + 0.3, max(ty + 0.2, sy - 0.23))
        self.tap_track(c, riser - 0.1, riser + 0.4, track, level, start=1)

        # bias resistors beside the caps, under the plates
        rl = microns(self.resistor["l"])
        ry = 19.4 - rl / 2
        ra, rb = x + 12.4, x + 14.4
        c.place(self.resistor_cell, ra, ry)
        c.place(self.resistor_cell, rb, ry)
        low, high = ry - 0.41, ry + rl + 0.41
        gb_x = x + 13.5
        # gb wire between the resistors, from Ra's foot to Rb's head
        c.rect(M2, gb_x, low - 0.02, gb_x + 0.3, high + 0.02)
        c.rect(M1, ra + 0.02, low, gb_x + 0.3, low + 0.26)
        c.rect(VIAS[0][0], gb_x + 0.055, low + 0.035, gb_x + 0.245, low + 0.225)
        c.rect(M1, gb_x, high - 0.26, rb + 0.48, high)
        c.rect(VIAS[0][0], gb_x + 0.055, high - 0.225, gb_x + 0.245, high - 0.035)
        gb_net = "vss" if dummy else f"gb{bit}"
        track, level = self.track_of(gb_net)
        self.tap_track(c, gb_x - 0.1, gb_x + 0.4, track, level, start=1)
        # a wire on M3 from the drain bar to Ra's head
        wire = x + 11.7
        c.rect(M3, stack_x0, 23.25, wire + 0.3, 24.05)
        c.rect(M3, wire, 23.25, wire + 0.3, high + 0.05)
        c.rect(M3, wire, high - 0.31, ra + 0.5, high + 0.05)
        self.head(c, ra, high - 0.26)
        # b wire on M3 from the source bar to Rb's foot
        c.rect(M3, stack_x1, 16.05, wire + 0.3, 16.85)
        c.rect(M3, wire, low - 0.05, wire + 0.3, 16.9)
        c.rect(M3, wire, low - 0.05, rb + 0.5, low + 0.31)
        self.head(c, rb, low)

        # substrate tie on the vss track
        c.place(self.ptap_cell, x + 1.0, self.track(8) - 0.39)
        self.tap_track(c, x + 1.14, x + 1.64, 8, 3, start=0)

        if dummy:
            # a and b joined on M2, Cb's bottom plate joined to the b island,
            # Ca's top plate joined to its bottom plate
            c.rect(M2, x + 11.0, 16.05, x + 11.4, 24.05)
            c.rect(M2, stack_x1, 23.25, x + 11.4, 24.05)
            c.rect(M5, stack_x0, cb_y + self.side, stack_x1, 16.0)
            c.rect(TM1, stack_x0, 22.4, stack_x1, ca_y + 1.0)
            c.vias(4, stack_x0, 22.93, stack_x1, 24.19)
            c.rect(M2, riser - 0.1, 22.65, riser + 0.4, 24.05)
            c.rect(M2, riser, 23.25, stack_x0, 24.05)
        else:
            # tp on TopMetal2 straight onto Ca's top plate
            c.vias(5, x + 1.07, ca_y + 0.17, x + 0.9 + side - 0.17, ca_y + side - 0.17)

    def head(self, canvas, rx, y):
        """Resistor contact head at (rx, y) up to M3."""
        canvas.rect(M1, rx + 0.02, y, rx + 0.48, y + 0.26)
        canvas.rect(M2, rx, y - 0.05, rx + 0.5, y + 0.31)
        canvas.rect(VIAS[0][0], rx + 0.155, y + 0.035, rx + 0.345, y + 0.225)
        canvas.rect(VIAS[1][0], rx + 0.155, y + 0.035, rx + 0.345, y + 0.225)

    def tap_track(self, canvas, x0, x1, track, level, start):
        """Stack from METALS[start] at the track's height up to the track's own metal."""
        y = self.track(track)
        for metal in range(start, level + 1):
            canvas.rect(METALS[metal], x0, y - 0.2, x1, y + 0.2)
        for via in range(start, level):
            canvas.rect(VIAS[via][0], (x0 + x1) / 2 - 0.095, y - 0.095,
                        (x0 + x1) / 2 + 0.095, y + 0.095)

    # ------------------------------------------------------------ drivers
    def drivers(self, canvas, x_left):
        """Two inverters a bit: gb = not c, g = not gb."""
        c = canvas
        pitch, yn, yp = 2.6, 12.0, self.track(8) + 0.95
        rail = yp + 4.9
        columns = []
        for bit in sorted(self.bits):
            columns += [(f"XMg{bit}n", f"XMg{bit}p", f"c{bit}", f"gb{bit}"),
                        (f"XMh{bit}n", f"XMh{bit}p", f"gb{bit}", f"g{bit}")]
        right = x_left + pitch * len(columns)
        rail_left = x_left - 1.6

        # rails, wells and ties
        c.rect(M1, rail_left, 10.8, right, 11.3)
        c.rect(M1, rail_left, rail, right, rail + 0.5)
        c.rect(NWELL, x_left - 0.8, yp - 0.6, right - 0.4, rail + 1.3)
        c.pin("vss", M1, rail_left, 10.8, rail_left + 1.0, 11.3)
        c.pin("vdd", M1, rail_left, rail, rail_left + 1.0, rail + 0.5)
        c.place(self.ntap_cell, x_left - 0.3, rail - 0.25)
        c.rect(M1, rail_left, 10.8, rail_left + 0.3, self.track(8) + 0.2)
        self.tap_track(c, rail_left - 0.1, rail_left + 0.4, 8, 3, start=0)

        for index, (nname, pname, source, output) in enumerate(columns):
            x = x_left + index * pitch
            wn = microns(self.devices[nname][2]["w"])
            wp = microns(self.devices[pname][2]["w"])
            c.place(self.driver_cells[nname], x, yn)
            c.place(self.driver_cells[pname], x, yp)
            c.place(self.ptap_cell, x + 1.7, 10.66)

            # gate line and input contact
            c.rect(GATPOLY, x + 0.34, yn + wn, x + 0.47, yp)
            c.rect(GATPOLY, x - 0.62, 14.9, x + 0.47, 15.1)
            c.rect(GATPOLY, x - 0.62, 14.85, x - 0.32, 15.15)
            c.rect(CONT, x - 0.55, 14.92, x - 0.39, 15.08)
            c.rect(M1, x - 0.62, 14.85, x - 0.32, 15.15)
            c.rect(VIAS[0][0], x - 0.565, 14.905, x - 0.375, 15.095)
            c.rect(M2, x - 0.62, 14.85, x - 0.32, 15.15)

            # sources to the rails
            c.rect(M1, x + 0.07, 10.8, x + 0.23, yn + min(wn, 0.3))
            c.rect(M1, x + 0.07, yp + wp - min(wp, 0.3), x + 0.23, rail + 0.5)

            # drains to the output line
            out = x + 1.3
            cn, cp = yn + wn / 2, yp + wp / 2
            for cy in (cn, cp):
                c.rect(M1, x + 0.555, cy - 0.145, x + 0.765, cy + 0.145)
                c.rect(VIAS[0][0], x + 0.565, cy - 0.095, x + 0.755, cy + 0.095)
                c.rect(M2, x + 0.555, cy - 0.15, out + 0.3, cy + 0.15)
            c.rect(M2, out, cn - 0.15, out + 0.3, cp + 0.15)
            track, level = self.track_of(output)
            self.tap_track(c, out - 0.1, out + 0.4, track, level, start=1)

            if source.startswith("c"):
                c.pin(source, M2, x - 0.62, 8.0, x - 0.32, 8.6)
                c.rect(M2, x - 0.62, 8.0, x - 0.32, 15.15)
            else:
                c.rect(M2, x - pitch + 1.3, 14.85, x - 0.32, 15.15)
        return rail_left - 0.4

    # ------------------------------------------------------------ whole bank
    def draw(self, canvas, x0=0.0):
        c = canvas
        side, pitch = self.side, self.pitch
        left = self.drivers(c, x0 - 2.6 * 2 * len(self.bits) - 2.0)
        columns = [None] + self.order + [None]
        for index, bit in enumerate(columns):
            self.column(c, x0 + index * pitch, bit)
        right = x0 + len(columns) * pitch

        # control tracks
        for track in range(9):
            level = M3 if track % 2 == 0 and track < 8 else M4
            y = self.track(track)
            c.rect(level, left, y - self.TRACK_WIDTH / 2, right - 0.3, y + self.TRACK_WIDTH / 2)

        # tn: M5 under the Cb row, TopVia1 down to a TopMetal1 and TopMetal2 bar
        first, last = x0 + pitch, x0 + (len(columns) - 1) * pitch
        # one M5 plate a unit, so that the bar below carries the current
        for index in range(1, len(columns) - 1):
            c.rect(M5, x0 + index * pitch + 0.3, -5.0, x0 + (index + 1) * pitch - 0.3, 15.4)
        pad_side = microns(self.pad["w"])
        px = right + 0.9
        c.place(self.pad_cell, px, 1.0)
        c.rect(M5, px - 0.6, -5.0, px + pad_side + 0.6, 1.0)
        c.rect(TM1, first, -13.5, px + pad_side + 0.6, -1.1)
        c.rect(TM2, first, -13.5, px + pad_side + 0.6, -1.1)
        for index in range(1, len(columns) - 1):
            c.vias(4, x0 + index * pitch + 0.3, -5.0, x0 + (index + 1) * pitch - 0.3, -1.1)
        c.vias(4, px - 0.6, -5.0, px + pad_side + 0.6, -1.1)
        c.vias(5, first, -13.5, px + pad_side + 0.6, -1.1)
        c.pin("tn", TM2, (first + px) / 2 - 1.0, -13.5, (first + px) / 2 + 1.0, -11.5)
        self.edge = px + pad_side + 0.6

        # tp: TopMetal2 over the Ca row and the pad capacitor
        top = 24.65 + side + 8.0
        c.rect(TM2, first, 24.65, last, top)
        c.rect(TM2, last - 1.0, 24.65, px + pad_side, top)
        c.rect(TM2, px, 1.17, px + pad_side, top)
        # TopVia2 kept 0.9 um inside the plate, which the kit's top-plate
        # TopMetal1 encloses by 0.5 um whatever the array's fit
        c.vias(5, px + 0.9, 1.9, px + pad_side - 0.9, 1.0 + pad_side - 0.9)
        c.pin("tp", TM2, (first + last) / 2 - 1.0, top - 2.0, (first + last) / 2 + 1.0, top)


# ---------------------------------------------------------------- pair and limiter
class Pair:
    """npn13G2 row with the DAC's reference, mirror-symmetric with end dummies;
    caps above; feed resistors below."""

    PITCH = 7.2
    ROW = ["dummy", "p", "n", "r", "p", "n", "lp", "ln", "r",
           "r", "ln", "lp", "n", "p", "r", "n", "p", "dummy"]
    # M3 tracks: collectors above the row, emitters and bases below, feeds at the
    # bottom. Base tracks are 1.5 um apart and each has a quiet or same-phase
    # neighbour, because their wiring load sets the pair's coupling ratio.
    UPPER = {"tp": 5.4, "tn": 7.0, "vbq": 8.6}
    LOWER = {"vss": -4.3, "br": -5.8, "bp": -7.3, "ln": -8.8, "lp": -10.3, "bn": -11.8}
    RESISTOR_TOP = -13.4
    FEEDS, SPARE = ("ftp", "ftn", "frt"), 2
    WIDE = {"vbq": 2.0}

    def __init__(self, netlist):
        ports, body = netlist["qpair"]
        self.devices = {name: (nodes, model, params)
                        for name, nodes, model, params in body + Dac.moved(netlist)}
        self.base_of = {"p": "bp", "n": "bn", "lp": "lp", "ln": "ln", "r": "br"}
        self.collector_of = {"p": "tp", "n": "tn", "lp": "tp", "ln": "tn", "r": "vbq"}
        kinds = {base: kind for kind, base in self.base_of.items()}
        counts = {}
        for nodes, model, params in self.devices.values():
            if model == "npn13G2":
                kind = kinds[nodes[1]]
                counts[kind] = counts.get(kind, 0) + 1
        drawn = {kind: self.ROW.count(kind) for kind in counts}
        if counts != drawn:
            raise ValueError(f"qpair has npn13G2 {counts}, the row draws {drawn}")

    def want(self, devices):
        self.npn = devices.fixed("npn13G2").name
        self.caps = {}
        for name in ("XCcp", "XCcn", "XClp", "XCln"):
            params = self.devices[name][2]
            self.caps[name] = devices.want("cmim", w=params["w"], l=params["l"])
        # long resistors become an odd number of straight segments of at most 40 um
        self.segments, self.segment_cells = {}, {}
        for name in [n for n, (_, model, _) in self.devices.items() if model == "rppd"]:
            params = self.devices[name][2]
            total = microns(params["l"])
            count = math.ceil(total / 40.0)
            count += 1 - count % 2
            length = snap(total / count)
            self.segments[name] = (count, length)
            self.segment_cells[name] = devices.want("rppd", w=params["w"], l=f"{length:g}u", b=0)
        self.switch_cells = {}
        for name in ("XMtp", "XMtn", "XMrt"):
            params = self.devices[name][2]
            self.switch_cells[name] = devices.want("pmos", w=params["w"], l=params["l"], ng=1)
        self.ntap_cell = devices.want("ntap1", w="1u", l="1u")

    # ------------------------------------------------------------ transistors
    def transistor(self, c, cx, kind):
        """One npn13G2 at (cx, 0) with its substrate ring tied to the emitter."""
        c.place(self.npn, cx, 0.0)

        # ring contacts on the lower side of the p+ ring
        contact = cx - 2.9
        while contact + 0.16 <= cx + 2.9:
            c.rect(CONT, contact, -2.96, contact + 0.16, -2.80)
            contact += 0.36
        c.rect(M1, cx - 3.0, -3.03, cx + 3.0, -2.73)
        c.rect(VIAS[0][0], cx - 0.095, -2.975, cx + 0.095, -2.785)

        # emitter down to vss
        vss = self.LOWER["vss"]
        self.use("vss", cx - 0.3, cx + 0.3)
        c.rect(M2, cx - 0.3, vss - 0.3, cx + 0.3, -0.7)
        c.rect(VIAS[1][0], cx - 0.095, vss - 0.095, cx + 0.095, vss + 0.095)

        # base and collector contacts
        c.rect(VIAS[0][0], cx - 0.88, -1.235, cx - 0.69, -1.045)
        c.rect(M2, cx - 0.975, -1.29, cx - 0.6, -1.0)
        for offset in (-0.6, -0.095, 0.41):
            c.rect(VIAS[0][0], cx + offset, 1.035, cx + offset + 0.19, 1.225)
        c.rect(M2, cx - 0.925, 1.01, cx + 0.925, 1.29)

        if kind == "dummy":
            c.rect(M2, cx - 0.3, 0.7, cx + 0.3, 1.29)
            c.rect(M2, cx - 0.975, -1.29, cx, -1.0)
            return
        base = self.LOWER[self.base_of[kind]]
        self.use(self.base_of[kind], cx - 0.975, cx - 0.675)
        self.verticals.append((cx - 0.975, cx - 0.675))
        self.use(self.collector_of[kind], cx - 0.3, cx + 0.3)
        c.rect(M2, cx - 0.975, base - 0.2, cx - 0.675, -1.0)
        c.rect(VIAS[1][0], cx - 0.92, base - 0.095, cx - 0.73, base + 0.095)
        collector = self.UPPER[self.collector_of[kind]]
        c.rect(M2, cx - 0.3, 1.29, cx + 0.3, collector + 0.3)
        c.rect(VIAS[1][0], cx - 0.095, collector - 0.095, cx + 0.095, collector + 0.095)

    # ------------------------------------------------------------ capacitors
    def capacitor(self, c, cell, x, side, top, bottom):
        """MIM with its corner at (x, 12); top plate down to a tank track, bottom plate to its own."""
        y = 12.0
        c.place(cell, x, y)
        mid = x + side / 2

        # top plate: TopMetal1 down to a TopVia1 island, then M4 to the track.
        # The limiter's 200 fF passes enough current for the via count to
        # show in the tank loss, so the island holds eight TopVia1.
        c.rect(TM1, mid - 1.9, 7.3, mid + 1.9, y + 0.5)
        c.rect(M5, mid - 1.6, 7.4, mid + 1.6, 9.6)
        c.vias(4, mid - 1.9, 7.3, mid + 1.9, 9.6)
        c.rect(M4, mid - 1.0, 7.4, mid + 1.0, 9.6)
        c.vias(3, mid - 1.0, 7.4, mid + 1.0, 9.6)
        self.risers.append((mid - 1.0, mid + 1.0, 7.4, 9.6, "vss" if bottom == "vss" else top))

        if bottom == "vss":
            # dummy: plates joined, down to the vss track
            c.rect(M5, mid - 1.0, 9.6, mid + 1.0, y)
            self.drop(c, mid - 0.5, mid + 0.5, "vss", 9.6)
            return
        level = self.UPPER[top]
        self.use(top, mid - 1.0, mid + 1.0)
        c.rect(M4, mid - 1.0, level - 0.4, mid + 1.0, 7.4)
        self.risers.append((mid - 1.0, mid + 1.0, level - 0.4, 7.4, top))
        c.vias(2, mid - 1.0, level - 0.4, mid + 1.0, level + 0.4)
        c.rect(M3, mid - 1.0, level - 0.4, mid + 1.0, level + 0.4)

        # bottom plate from its lower left corner
        c.rect(M5, x - 1.4, y - 0.6, x, y + 0.6)
        c.rect(M4, x - 1.4, y - 0.6, x - 0.6, y + 0.6)
        c.vias(3, x - 1.4, y - 0.6, x - 0.6, y + 0.6)
        self.drop(c, x - 1.4, x - 0.9, bottom, y)

    def strap(self, c, net):
        """Metal4 over a tank track, from the port end to its farthest
        capacitor, broken wherever another net's Metal4 crosses it. The
        capacitors' current runs along the track, and Metal3 alone gave the
        limiter's 200 fF about 8 ohm."""
        y = self.UPPER[net]
        low, high = y - 0.4, y + 0.4
        crossing = [(x0, x1, other) for x0, x1, y0, y1, other in self.risers
                    if y0 < high + 0.5 and y1 > low - 0.5]
        end = max(x1 for x0, x1, other in crossing if other == net)
        blocks = sorted((x0 - 0.5, x1 + 0.5) for x0, x1, other in crossing if other != net)
        own = sorted((x0 - 0.3, x1 + 0.3) for x0, x1, other in crossing if other == net)
        start = -0.2
        for x0, x1 in blocks + [(end, end)]:
            stop = min(x0, end)
            if stop - start >= 1.5:
                c.rect(M4, start, low, stop, high)
                # vias only clear of the drops' own arrays
                via = start
                for y0, y1 in [o for o in own if start < o[1] and o[0] < stop] + [(stop, stop)]:
                    if min(y0, stop) - via >= 1.0:
                        c.vias(2, via, low, min(y0, stop), high)
                    via = max(via, y1)
            start = max(start, x1)
            if start >= end:
                break

    def drop(self, c, x0, x1, net, top):
        """M4 from a height down to a lower track, with its via to M3."""
        level = self.LOWER[net]
        self.use(net, x0, x1)
        c.rect(M4, x0, level - 0.2, x1, top)
        self.risers.append((x0, x1, level - 0.2, top, net))
        c.rect(M3, x0, level - 0.2, x1, level + 0.2)
        c.vias(2, x0, level - 0.2, x1, level + 0.2)

    # ------------------------------------------------------------ resistors
    def chain(self, c, cell, xs, length, top_net, bottom_net):
        """Segments hanging from RESISTOR_TOP, joined head to head, zigzag."""
        origin = self.RESISTOR_TOP - 0.43 - length
        top, low = origin + length + 0.13, origin - 0.43
        for x in xs:
            c.place(cell, x, origin)
        self.riser(c, xs[0], top, self.LOWER[top_net])
        self.use(top_net, xs[0] + 0.05, xs[0] + 0.45)
        for k in range(len(xs) - 1):
            y = low if k % 2 == 0 else top
            c.rect(M1, min(xs[k], xs[k + 1]) + 0.02, y, max(xs[k], xs[k + 1]) + 0.48, y + 0.3)
        if bottom_net in self.FEEDS:
            # its switch hangs just below, joined by a short riser
            self.feed_ends[bottom_net] = (xs[-1], low)
        else:
            self.lowered(c, xs[-1], low, self.bottoms[bottom_net])

    def riser(self, c, x, head, level):
        c.rect(VIAS[0][0], x + 0.155, head + 0.055, x + 0.345, head + 0.245)
        c.rect(M2, x + 0.1, head, x + 0.4, level + 0.2)
        c.rect(VIAS[1][0], x + 0.155, level - 0.095, x + 0.345, level + 0.095)
        c.rect(M3, x + 0.05, level - 0.2, x + 0.45, level + 0.2)

    def lowered(self, c, x, head, level):
        """From a lower head down to a bottom track."""
        c.rect(VIAS[0][0], x + 0.155, head + 0.055, x + 0.345, head + 0.245)
        c.rect(M2, x + 0.1, level - 0.2, x + 0.4, head + 0.3)
        c.rect(VIAS[1][0], x + 0.155, level - 0.095, x + 0.345, level + 0.095)
        c.rect(M3, x + 0.05, level - 0.2, x + 0.45, level + 0.2)

    def use(self, net, x0, x1):
        low, high = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(low, x0), max(high, x1))

    def draw(self, c):
        row = len(self.ROW) * self.PITCH
        centre = row / 2
        self.spans = {"tp": (0.0, 2.0), "tn": (0.0, 2.0), "vss": (0.0, 2.0)}
        self.verticals, self.risers = [], []

        # transistors
        for index, kind in enumerate(self.ROW):
            self.transistor(c, (index + 0.5) * self.PITCH, kind)

        # capacitors: coupling pair between dummies, limiter caps outside
        small = microns(self.devices["XCcp"][2]["w"])
        large = microns(self.devices["XClp"][2]["w"])
        step = small + 3.0
        plan = [(-1.5, "XCcp", "vss", "vss"), (-0.5, "XCcp", "tn", "bp"),
                (0.5, "XCcn", "tp", "bn"), (1.5, "XCcp", "vss", "vss")]
        for offset, name, top, bottom in plan:
            self.capacitor(c, self.caps[name], centre + offset * step - small / 2, small, top, bottom)
        self.capacitor(c, self.caps["XClp"], centre - 2 * step - large - 2.0, large, "tp", "lp")
        self.capacitor(c, self.caps["XCln"], centre + 2 * step + 2.0, large, "tn", "ln")
        for net in ("tp", "tn"):
            self.strap(c, net)

        # feed resistors in series segments, the pair's mirrored about the centre,
        # the reference's beyond the n side. Every base feed starts from vbqs,
        # which carries no current, so the DAC's current along vbq cannot skew
        # the pair against its reference.
        pitch = 1.6
        chains = {"p": [("XRbp", "bp", "vbqs"), ("XRtp", "bp", "ftp"), ("XRlp", "lp", "vbl")],
                  "n": [("XRbn", "bn", "vbqs"), ("XRtn", "bn", "ftn"), ("XRln", "ln", "vbl"),
                        ("XRr", "br", "vbqs"), ("XRrt", "br", "frt")]}
        lowest = min(self.RESISTOR_TOP - 0.86 - self.segments[name][1]
                     for side in chains.values() for name, _, _ in side)
        nets = ["vbq", "vbqs", "vbl", "testb"]
        self.bottoms, self.bottom_width, self.feed_ends, y = {}, {}, {}, lowest - 1.8
        for net in nets:
            width = self.WIDE.get(net, 0.4)
            self.bottom_width[net] = width
            self.bottoms[net] = y - width / 2
            y -= width + 0.4
        def clear(x):
            # a chain's riser must not meet a base going down past its track
            return all(x + 0.4 + 0.3 <= x0 or x1 + 0.3 <= x + 0.1 for x0, x1 in self.verticals)

        slots = {}
        for sign, side in ((-1, "p"), (1, "n")):
            k = 0
            for name, top_net, bottom_net in chains[side]:
                count, length = self.segments[name]
                # two spare slots around a test feed hold its switch's well
                spare = self.SPARE if bottom_net in self.FEEDS else 0
                k += spare
                while True:
                    xs = [centre + sign * (0.8 + (k + j) * pitch) - (0.5 if sign < 0 else 0.0)
                          for j in range(count)]
                    if clear(xs[0]):
                        break
                    k += 1
                self.chain(c, self.segment_cells[name], xs, length, top_net, bottom_net)
                k += count + spare
            slots[side] = k
        left = centre - 0.8 - slots["p"] * pitch - 1.0
        right = centre + 0.8 + slots["n"] * pitch + 1.0
        for net, y in self.bottoms.items():
            end = row + 4.2 if net in ("vbq", "vbqs") else right + 14.0
            half = self.bottom_width[net] / 2
            c.rect(M3, left - 8.0, y - half, end, y + half)

        # test-mode switches, each just under the end of its own feed
        rail = self.bottoms["testb"] - 9.8
        for name, drain in (("XMtp", "ftp"), ("XMtn", "ftn"), ("XMrt", "frt")):
            end, head = self.feed_ends[drain]
            w = microns(self.devices[name][2]["w"])
            self.switch(c, self.switch_cells[name], w, end - 0.48, head - 3.0 - w, head, rail)
        c.rect(M1, left - 8.0, rail, right + 13.0, rail + 0.5)
        c.pin("vdd", M1, left - 8.0, rail, left - 7.0, rail + 0.5)

        # vbq from the DAC and the feeds' vbqs meet the reference's collectors at one end
        top = self.UPPER["vbq"]
        c.rect(M3, row, top - 0.5, row + 4.2, top + 0.5)
        for net, x, width in (("vbq", row + 0.6, 2.0), ("vbqs", row + 3.4, 0.4)):
            bottom, half = self.bottoms[net], self.bottom_width[net] / 2
            c.rect(M4, x, bottom - half, x + width, top + 0.5)
            c.vias(2, x, top - 0.5, x + width, top + 0.5)
            c.vias(2, x, bottom - half, x + width, bottom + half)

        # tracks, each only as long as its connections
        self.use("vbq", row, row + 4.2)
        for net, y in {**self.UPPER, **self.LOWER}.items():
            width = {"tp": 0.8, "tn": 0.8, "vss": 0.8, "vbq": 1.0}.get(net, 0.3)
            low, high = self.spans[net]
            c.rect(M3, low - 0.2, y - width / 2, high + 0.2, y + width / 2)

        # ports
        for net in ("tp", "tn"):
            y = self.UPPER[net]
            c.pin(net, M3, 0.0, y - 0.4, 2.0, y + 0.4)
        c.pin("vss", M3, 0.0, self.LOWER["vss"] - 0.4, 2.0, self.LOWER["vss"] + 0.4)
        for net in ("vbq", "vbl", "testb"):
            y, half = self.bottoms[net], self.bottom_width[net] / 2
            c.pin(net, M3, left - 8.0, y - half, left - 6.5, y + half)

    def switch(self, c, cell, w, x, y, head, rail):
        """PMOS at (x, y): drain straight up into its feed's lower head, source
        over the top and down to vbqs, gate down to testb, body down to the
        vdd rail."""
        c.place(cell, x, y)
        c.rect(NWELL, x - 1.6, y - 1.0, x + 4.6, y + w + 0.8)
        c.place(self.ntap_cell, x + 3.0, y + w / 2 - 0.5)
        c.rect(M1, x + 3.3, rail, x + 3.7, y + w / 2)

        # gate contact below the channel, down to testb
        testb = self.bottoms["testb"]
        c.rect(GATPOLY, x + 0.34, y - 0.6, x + 0.47, y)
        c.rect(GATPOLY, x + 0.255, y - 0.75, x + 0.555, y - 0.45)
        c.rect(CONT, x + 0.325, y - 0.68, x + 0.485, y - 0.52)
        c.rect(M1, x + 0.255, y - 0.75, x + 0.555, y - 0.45)
        c.rect(VIAS[0][0], x + 0.31, y - 0.695, x + 0.5, y - 0.505)
        c.rect(M2, x + 0.255, testb - 0.2, x + 0.555, y - 0.45)
        c.rect(VIAS[1][0], x + 0.31, testb - 0.095, x + 0.5, testb + 0.095)
        c.rect(M3, x + 0.2, testb - 0.2, x + 0.6, testb + 0.2)

        # source over the top, left and down to vbqs
        c.rect(M1, x + 0.07, y + w - 0.3, x + 0.23, y + w + 0.8)
        c.rect(M1, x - 1.3, y + w + 0.5, x + 0.23, y + w + 0.8)
        c.rect(VIAS[0][0], x - 1.245, y + w + 0.555, x - 1.055, y + w + 0.745)
        level = self.bottoms["vbqs"]
        c.rect(M2, x - 1.3, level - 0.2, x - 1.0, y + w + 0.8)
        c.rect(VIAS[1][0], x - 1.245, level - 0.095, x - 1.055, level + 0.095)
        c.rect(M3, x - 1.3, level - 0.2, x - 1.0, level + 0.2)

        # drain strip straight up onto the feed's head, on Metal1 alone
        c.rect(M1, x + 0.58, y + w - 0.3, x + 0.74, head + 0.3)


# ---------------------------------------------------------------- rows and channels
class Rows:
    """Devices in rows, each terminal an M2 stub up into the channel above its row.

    Channels hold one M3 track a net. Nets in more than one channel, and ports,
    are joined by M4 columns at the right. M2 runs only up, M3 only across and
    M4 only up, so no two nets can meet. The supplies and vbq carry the DAC's
    whole current, so their tracks and columns are wide.
    """

    WIDTH = {"vdd": 3.0, "vss": 3.0, "vbq": 2.0, "dtest": 1.5, "dt3": 1.5, "dt2": 1.0,
             "dt1": 0.6, "dt0": 0.6, "dfix": 0.6}
    COLUMN = {"vdd": 8.0, "vss": 8.0, "vbq": 4.0}
    SPACE, STUB = 0.3, 0.3

    def __init__(self, canvas):
        self.c = canvas
        self.rows = []
        self.y = 0.0

    def width(self, net):
        return self.WIDTH.get(net, 0.3)

    def row(self, parts, gap=1.0, well=False, tap=None):
        """parts: (draw, width, height); draw(x, y) draws and returns its stubs.

        A tap row, when given as (cell, net, pitch), runs under the devices so
        that every transistor is within the latch-up distance of a tie.
        """
        c, x, stubs = self.c, 1.2, []
        base = self.y + (1.8 if tap else 0.0)
        top = base
        for draw, width, height in parts:
            for net, sx, sy in draw(x, base):
                stubs.append((net, sx, sy))
            x += width + gap
            top = max(top, base + height)
        end = x
        if tap:
            cell, net, pitch = tap
            pieces = max(1, math.ceil((x - 10.0) / pitch) + 1)
            for k in range(pieces):
                c.place(cell, k * pitch, self.y)
            end = max(x, (pieces - 1) * pitch + 10.0)
            c.rect(M1, 0.0, self.y + 0.3, (pieces - 1) * pitch + 10.0, self.y + 0.7)
            c.rect(VIAS[0][0], 0.405, self.y + 0.405, 0.595, self.y + 0.595)
            stubs.append((net, 0.35, self.y + 0.35))
        if well:
            c.rect(NWELL, -1.0, self.y - 0.6, end + 1.0, top + 0.4)

        # channel: one track a net, in order of first stub
        nets = []
        for net, _, _ in stubs:
            if net not in nets:
                nets.append(net)
        tracks, y = {}, top + 0.85
        for net in nets:
            tracks[net] = y + self.width(net) / 2
            y += self.width(net) + self.SPACE
        for net, sx, sy in stubs:
            ty, half = tracks[net], self.width(net) / 2
            c.rect(M2, sx, sy, sx + self.STUB, ty + half)
            c.vias(1, sx, ty - half, sx + self.STUB, ty + half)
        spans = {}
        for net, sx, _ in stubs:
            low, high = spans.get(net, (sx, sx + self.STUB))
            spans[net] = (min(low, sx), max(high, sx + self.STUB))
        self.rows.append({"tracks": tracks, "spans": spans, "right": end + 1.0,
                          "grid": well and "vdd" in tracks})
        self.y = y + 1.3
        return tracks

    def finish(self, ports):
        """Tracks out to the M4 columns; ports labelled at the top of theirs."""
        c = self.c
        right = max(row["right"] for row in self.rows) + 1.0
        seen = {}
        for row in self.rows:
            for net in row["tracks"]:
                seen[net] = seen.get(net, 0) + 1
        gridded = any(row["grid"] for row in self.rows) and all(
            row["grid"] for row in self.rows if "vdd" in row["tracks"])
        joined = [net for net in seen
                  if (seen[net] > 1 or net in ports) and not (net == "vdd" and gridded)]
        columns, x, self.spans, self.spine = {}, right, {}, None
        for net in joined:
            columns[net] = x
            x += self.COLUMN.get(net, self.STUB) + 0.6
        for row in self.rows:
            for net, ty in row["tracks"].items():
                low, high = row["spans"][net]
                half = self.width(net) / 2
                if net in columns:
                    cx = columns[net]
                    high = cx + self.COLUMN.get(net, self.STUB)
                    c.vias(2, cx, ty - half, high, ty + half)
                c.rect(M3, low - 0.1, ty - half, high + 0.1, ty + half)
        top = self.y

        # vdd on TopMetal1 over every PMOS row, tied down all along its track
        # and joined by a spine at the left, and by nothing else: the DAC
        # copies' sources must stay within a millivolt or so of the bias
        # block's supply, and Magic's resistance extraction follows only one
        # of two parallel paths.
        stripes = []
        for row in self.rows:
            if not row["grid"]:
                continue
            ty, half = row["tracks"]["vdd"], self.width("vdd") / 2
            low, high = row["spans"]["vdd"]
            high = max(high, low + 2.0)
            c.rect(M3, low - 0.1, ty - half, high + 0.1, ty + half)
            tie = low
            while tie + 2.0 <= high:
                c.stack(2, 4, tie, ty - half, tie + 2.0, ty + half)
                c.vias(4, tie, ty - half, tie + 2.0, ty + half)
                tie += 6.0
            c.rect(TM1, -6.0, ty - half - 1.0, high, ty + half + 1.0)
            stripes.append(ty)
        if stripes:
            self.spine = (-6.0, min(stripes) - 2.5, -1.0, max(stripes) + 2.5)
            c.rect(TM1, *self.spine)
            if "vdd" in ports:
                x0, y0, x1, y1 = self.spine
                c.stack(3, 5, x0, y1 - 3.0, x1, y1)
                c.vias(4, x0, y1 - 3.0, x1, y1)
                c.rect(M4, x0, y1 - 3.0, x1, top)
                c.pin("vdd", M4, x0, top - 1.0, x1, top)
                self.spans["vdd"] = self.spine

        for net, cx in columns.items():
            ends = [(row["tracks"][net], self.width(net) / 2) for row in self.rows
                    if net in row["tracks"]]
            y0 = min(ty - half for ty, half in ends)
            y1 = top if net in ports else max(ty + half for ty, half in ends)
            x1 = cx + self.COLUMN.get(net, self.STUB)
            c.rect(M4, cx, y0, x1, y1)
            if net in ports:
                c.pin(net, M4, cx, y1 - 1.0, x1, y1)
            self.spans[net] = (cx, y0, x1, y1)
        self.columns = columns
        return x, top


def mos_geometry(cell):
    """Active box, M1 strip centres and poly fingers of a kit MOS cell."""
    boxes = {}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault(key, set()).add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    active = max(boxes[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = sorted({(b[0] + b[2]) / 2 for b in boxes[M1] if b[3] - b[1] > 0.2 and b[2] - b[0] < 0.3})
    fingers = sorted({(b[0], b[2]) for b in boxes[GATPOLY] if b[3] - b[1] > active[3] - active[1]})
    return active, strips, fingers


def draw_mos(c, cell, x, y, drain, gate, source):
    """Kit MOS with gates joined above, drains on M2 above, sources on M1 below."""
    (ax0, ay0, ax1, ay1), strips, fingers = mos_geometry(c.devices.cells[cell])
    c.place(cell, x, y)
    f, w = ay1, ax1
    first, last = fingers[0][0], fingers[-1][1]

    # gates: poly bar above, contacts and an M1 strap out to the left
    c.rect(GATPOLY, x + first - 0.6, y + f + 0.1, x + last, y + f + 0.58)
    contact = first - 0.5
    while contact + 0.16 <= last - 0.07:
        c.rect(CONT, x + contact, y + f + 0.3, x + contact + 0.16, y + f + 0.46)
        contact += 0.36
    c.rect(M1, x - 1.0, y + f + 0.25, x + last, y + f + 0.55)
    c.rect(VIAS[0][0], x - 0.945, y + f + 0.305, x - 0.755, y + f + 0.495)
    stubs = [(gate, x - 1.0, y + f + 0.25)]

    # drains up to an M2 bar, sources down to a bar below
    drains = strips[1::2]
    for k, strip in enumerate(strips):
        sx = x + strip
        if k % 2:
            c.rect(M1, sx - 0.13, y + 0.1, sx + 0.13, y + f - 0.1)
            rows = max(1, int((f - 0.3 + 0.22) // 0.41))
            for row in range(rows):
                vy = y + 0.155 + row * 0.41
                c.rect(VIAS[0][0], sx - 0.095, vy, sx + 0.095, vy + 0.19)
            c.rect(M2, sx - 0.14, y + 0.1, sx + 0.14, y + f + 1.2)
        else:
            c.rect(M1, sx - 0.08, y - 0.8, sx + 0.08, y + min(f, 0.3))
    c.rect(M2, x + drains[0] - 0.14, y + f + 0.9, x + drains[-1] + 0.14, y + f + 1.4)
    middle = x + (drains[0] + drains[-1]) / 2 - 0.15
    stubs.append((drain, middle, y + f + 0.9))

    # source bar on M1 and M2 together, for the DAC's long devices
    c.stack(0, 2, x + strips[0] - 0.08, y - 0.8, x + w + 0.8, y - 0.3)
    stubs.append((source, x + w + 0.5, y - 0.8))
    return stubs


def mos_part(c, cell, drain, gate, source):
    (ax0, ay0, ax1, ay1), _, _ = mos_geometry(c.devices.cells[cell])

    def draw(x, y):
        return draw_mos(c, cell, x + 1.0, y + 0.9, drain, gate, source)
    return draw, ax1 + 2.0, ay1 + 2.4


def npn_part(c, cell, collector, base, emitter):
    """npn13G2 with its p+ ring tied to the emitter; stubs for E, C and B."""
    def draw(x, y):
        cx, cy = x + 3.4, y + 3.4
        c.place(cell, cx, cy)
        contact = cx - 2.9
        while contact + 0.16 <= cx + 2.9:
            c.rect(CONT, contact, cy - 2.96, contact + 0.16, cy - 2.80)
            contact += 0.36
        c.rect(M1, cx - 3.0, cy - 3.03, cx + 3.0, cy - 2.73)
        c.rect(VIAS[0][0], cx - 0.095, cy - 2.975, cx + 0.095, cy - 2.785)
        c.rect(M2, cx - 0.3, cy - 3.03, cx + 0.3, cy - 0.7)
        # collector
        for offset in (0.2, 0.61):
            c.rect(VIAS[0][0], cx + offset, cy + 1.035, cx + offset + 0.19, cy + 1.225)
        c.rect(M2, cx + 0.15, cy + 1.01, cx + 0.925, cy + 1.29)
        # base out to the right of the ring
        c.rect(VIAS[0][0], cx + 0.69, cy - 1.235, cx + 0.88, cy - 1.045)
        c.rect(M2, cx + 0.6, cy - 1.29, cx + 3.9, cy - 1.0)
        return [(emitter, cx - 0.925, cy), (collector, cx + 0.625, cy + 1.01),
                (base, cx + 3.6, cy - 1.29)]
    return draw, 7.3, 7.2


def chain_part(c, cell, count, length, top_net, bottom_net):
    """rppd segments in series, zigzag; both ends brought up as stubs."""
    def draw(x, y):
        origin = y + 0.43
        top, low = origin + length + 0.13, origin - 0.43
        xs = [x + k * 1.6 for k in range(count)]
        for sx in xs:
            c.place(cell, sx, origin)
        for k in range(count - 1):
            hy = low if k % 2 == 0 else top
            c.rect(M1, xs[k] + 0.02, hy, xs[k + 1] + 0.48, hy + 0.3)
        c.rect(VIAS[0][0], xs[0] + 0.155, top + 0.055, xs[0] + 0.345, top + 0.245)
        c.rect(M2, xs[0] + 0.1, top, xs[0] + 0.4, top + 0.3)
        end = xs[-1]
        c.rect(VIAS[0][0], end + 0.155, low + 0.055, end + 0.345, low + 0.245)
        c.rect(M2, end + 0.1, low, end + 1.2, low + 0.3)
        return [(top_net, xs[0] + 0.1, top), (bottom_net, end + 0.9, low)]
    return draw, (count - 1) * 1.6 + 1.4, length + 1.0


def mim_part(c, cell, side, top_net, bottom_net):
    """MIM with both plates brought down to M2 stubs at its left."""
    def draw(x, y):
        mx, my = x + 4.0, y + 2.0
        c.place(cell, mx, my)
        # bottom plate: M5 widened to the left, stacked down to M2
        c.rect(M5, mx - 1.8, my - 0.6, mx, my + 3.0)
        c.stack(1, 3, mx - 1.8, my - 0.5, mx - 0.8, my + 3.0)
        c.rect(M5, mx - 1.8, my - 0.5, mx - 0.8, my + 3.0)
        c.vias(3, mx - 1.8, my - 0.5, mx - 0.8, my + 3.0)
        # top plate: TopMetal1 out to the left over an M5 island, stacked down
        c.rect(TM1, mx - 4.0, my + 4.0, mx + 2.0, my + 6.0)
        c.rect(M5, mx - 3.9, my + 4.1, mx - 2.2, my + 5.9)
        c.vias(4, mx - 4.0, my + 4.0, mx - 2.1, my + 6.0)
        c.stack(1, 3, mx - 3.9, my + 4.1, mx - 2.2, my + 5.9)
        c.vias(3, mx - 3.9, my + 4.1, mx - 2.2, my + 5.9)
        return [(bottom_net, mx - 1.5, my + 2.7), (top_net, mx - 3.6, my + 5.6)]
    return draw, side + 5.0, side + 2.6


# ---------------------------------------------------------------- current DAC
class Dac:
    """qdac from its netlist: logic, steering switches, source array, limiter bias.

    The reference (its npn13G2, on REFERENCE, and the feeds on its own nets) is
    drawn in the pair's block, beside the devices it copies.
    """

    LONGEST = 96
    REFERENCE = "br"

    @staticmethod
    def moved(netlist):
        """The reference npn13G2 and the devices on its own nets, drawn in the pair's block."""
        body = netlist["qdac"][1]
        shared = {"vbq", "vss", "vdd", "testb"}
        nets = {Dac.REFERENCE}
        for name, nodes, model, params in body:
            if Dac.REFERENCE in nodes:
                nets |= set(nodes) - shared
        return [device for device in body if set(device[1]) & nets]

    def __init__(self, netlist):
        self.ports, body = netlist["qdac"]
        moved = {device[0] for device in Dac.moved(netlist)}
        self.devices = []
        for name, nodes, model, params in body:
            if name in moved:
                continue
            if model in netlist:
                inner_ports, inner_body = netlist[model]
                mapping = dict(zip(inner_ports, nodes))
                for inner, inner_nodes, inner_model, inner_params in inner_body:
                    mapped = [mapping.get(n, f"{name}.{n}") for n in inner_nodes]
                    self.devices.append((f"{name}.{inner}", mapped, inner_model, inner_params))
            else:
                self.devices.append((name, nodes, model, params))

    def want(self, devices):
        self.cells = {}
        self.groups = {"nlogic": [], "plogic": [], "switch": [], "source": [], "reference": []}
        for name, nodes, model, params in self.devices:
            if model.startswith("sg13_lv_"):
                kind = "pmos" if model.endswith("pmos") else "nmos"
                w, l = microns(params["w"]), params["l"]
                ng, m = int(params.get("ng", 1)), int(params.get("m", 1))
                total_w, total_ng = w * m, ng * m
                parts = math.ceil(total_ng / self.LONGEST)
                while total_ng % parts:
                    parts += 1
                cell = devices.want(kind, w=f"{total_w / parts:g}u", l=l, ng=total_ng // parts)
                entry = (name, nodes, cell, parts)
                if kind == "nmos":
                    self.groups["nlogic"].append(entry)
                elif microns(l) > 0.2:
                    self.groups["source"].append(entry)
                elif name.startswith("Xbit") or name.startswith("XMt"):
                    self.groups["plogic"].append(entry)
                else:
                    self.groups["switch"].append(entry)
            elif model == "rppd":
                total = microns(params["l"])
                count = math.ceil(total / 40.0)
                count += 1 - count % 2
                length = snap(total / count)
                cell = devices.want("rppd", w=params["w"], l=f"{length:g}u", b=0)
                self.groups["reference"].append((name, nodes, cell, (count, length)))
            elif model == "cap_cmim":
                cell = devices.want("cmim", w=params["w"], l=params["l"])
                self.groups["reference"].append((name, nodes, cell, microns(params["w"])))
            elif model == "npn13G2":
                self.groups["reference"].append((name, nodes, devices.fixed("npn13G2").name, None))
            else:
                raise ValueError(f"qdac: no layout for {name} ({model})")
        self.dummy = devices.want("pmos", w="8u", l="0.5u", ng=2)
        self.edge = devices.want("pmos", w="480u", l="0.5u", ng=120)
        self.ntap = devices.want("ntap1", w="10u", l="1u")
        self.ptap = devices.want("ptap1", w="10u", l="1u")

    def mos_parts(self, c, entries):
        parts = []
        for name, nodes, cell, count in entries:
            drain, gate, source = nodes[:3]
            parts += [mos_part(c, cell, drain, gate, source)] * count
        return parts

    def pack(self, parts, width):
        """Split parts into rows of about equal length, none much over width."""
        total = sum(part[1] + 1.0 for part in parts)
        target = total / max(1, math.ceil(total / width))
        rows, current, used = [], [], 0.0
        for part in parts:
            if used + part[1] / 2 > target and current:
                rows.append(current)
                current, used = [], 0.0
            current.append(part)
            used += part[1] + 1.0
        rows.append(current)
        return rows

    def draw(self, c):
        router = self.router = Rows(c)
        ntap, ptap = (self.ntap, "vdd", 12.5), (self.ptap, "vss", 12.5)
        width = 130.0

        # logic: NMOS rows, then PMOS rows
        for row in self.pack(self.mos_parts(c, self.groups["nlogic"]), width):
            router.row(row, tap=ptap)
        for row in self.pack(self.mos_parts(c, self.groups["plogic"]), width):
            router.row(row, well=True, tap=ntap)

        # steering switches
        for row in self.pack(self.mos_parts(c, self.groups["switch"]), width):
            router.row(row, well=True, tap=ntap)

        # source array between rows of dummies, a dummy at each end of every row
        dummy = mos_part(c, self.dummy, "vdd", "vdd", "vdd")
        edge = mos_part(c, self.edge, "vdd", "vdd", "vdd")
        router.row([dummy, edge, dummy], well=True, tap=ntap)
        for row in self.pack(self.mos_parts(c, self.groups["source"]), width - 20.0):
            router.row([dummy] + row + [dummy], well=True, tap=ntap)
        router.row([dummy, edge, dummy], well=True, tap=ntap)

        # reference, limiter bias and the vbq capacitor
        parts = []
        for name, nodes, cell, extra in self.groups["reference"]:
            if name.startswith("XQ"):
                parts.append(npn_part(c, cell, nodes[0], nodes[1], nodes[2]))
            elif name.startswith("XR"):
                count, length = extra
                parts.append(chain_part(c, cell, count, length, nodes[1], nodes[0]))
            else:
                parts.append(mim_part(c, cell, extra, nodes[0], nodes[1]))
        router.row(parts, gap=1.6, tap=ptap)
        return router.finish(set(self.ports))


# ---------------------------------------------------------------- whole core
class Core:
    """capbank at the origin, qpair at its right, qdac below, joined through a channel."""

    # pair's corner beyond the bank's right edge
    PAIR = (11.2, 10.0)
    CHANNEL = ["c0", "c1", "c2", "c3", "vbq", "vbl", "testb", "vdd", "vss"]
    CHANNEL_TOP = -17.0
    WIDTH = {"vdd": 4.0, "vss": 4.0, "vbq": 3.0}

    def __init__(self, netlist):
        self.ports = netlist["core"][0]

    def draw(self, c, blocks, canvases):
        bank, pair, dac = (canvases[name] for name in ("capbank", "qpair", "qdac"))
        px, py = self.bank_edge + self.PAIR[0], self.PAIR[1]
        dac_box = blocks["qdac"].bounding_box()
        track, half, y = {}, {}, self.CHANNEL_TOP
        for net in self.CHANNEL:
            half[net] = self.WIDTH.get(net, 0.4) / 2
            track[net] = y - half[net]
            y -= 2 * half[net] + 0.4
        dx = 0.0
        dy = y - 2.0 - dac_box[1][1]
        offsets = {"capbank": (0.0, 0.0), "qpair": (px, py), "qdac": (dx, dy)}
        for name, (ox, oy) in offsets.items():
            c.cell.add(gdstk.Reference(blocks[name], (ox, oy)))

        def pins(canvas, name, offset):
            ox, oy = offset
            return [(layer, x0 + ox, y0 + oy, x1 + ox, y1 + oy)
                    for layer, x0, y0, x1, y1 in canvas.pins[name]]

        reach = {net: [] for net in self.CHANNEL}

        def via(level, x, y):
            c.rect(VIAS[level][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        # capacitor codes: the driver inputs straight down
        for net in ("c0", "c1", "c2", "c3"):
            _, x0, y0, x1, y1 = pins(bank, net, (0, 0))[0]
            ty = track[net]
            c.rect(M2, x0, ty - 0.2, x1, y1)
            via(1, (x0 + x1) / 2, ty)
            reach[net] += [x0, x1]

        # bank supplies: rails out to the left, then down on M2
        for net, x in (("vdd", -26.4), ("vss", -27.4)):
            _, x0, y0, x1, y1 = pins(bank, net, (0, 0))[0]
            c.rect(M1, x, y0, x0 + 0.5, y1)
            via(0, x + 0.15, (y0 + y1) / 2)
            ty = track[net]
            c.rect(M2, x, ty - 0.2, x + 0.3, y1)
            via(1, x + 0.15, ty)
            reach[net] += [x, x + 0.3]

        # pair: tank nets up to the bank, feeds and supplies along M4 columns
        tp = pins(pair, "tp", (px, py))[0]
        tn = pins(pair, "tn", (px, py))[0]
        ty = (tp[2] + tp[4]) / 2
        c.rect(M3, px - 8.2, tp[2], tp[3], tp[4])
        c.stack(2, 6, px - 8.2, ty - 1.2, px - 5.8, ty + 1.2)
        c.rect(TM2, self.bank_edge - 3.0, ty - 2.4, px - 5.8, ty + 2.4)
        ny = (tn[2] + tn[4]) / 2
        c.rect(M3, px - 3.6, tn[2], tn[3], tn[4])
        c.rect(M3, px - 3.6, tn[2], px - 1.2, ny + 3.6)
        c.stack(2, 5, px - 3.6, ny + 1.2, px - 1.2, ny + 3.6)
        c.rect(TM1, px - 3.6, -13.5, px - 1.2, ny + 3.6)
        c.rect(TM1, self.bank_edge - 0.8, -13.5, px - 1.2, -9.0)

        for net in ("vss",):
            _, x0, y0, x1, y1 = pins(pair, net, (px, py))[0]
            c.rect(M4, x0 + 0.5, track[net] - 0.2, x0 + 0.9, y1)
            via(2, x0 + 0.7, (y0 + y1) / 2)
            via(2, x0 + 0.7, track[net])
            reach[net] += [x0 + 0.5, x0 + 0.9]
        column = px - 4.4
        for net in ("vbq", "vbl", "testb", "vdd"):
            layer, x0, y0, x1, y1 = pins(pair, net, (px, py))[0]
            width = 2.0 if net == "vbq" else 0.4
            column -= width
            middle, h = (y0 + y1) / 2, max((y1 - y0) / 2, 0.2)
            if net == "vdd":
                c.stack(0, 2, x0, y0, x1, y1)
            c.rect(M3, column, middle - h, x1, middle + h)
            c.vias(2, column, middle - h, column + width, middle + h)
            c.rect(M4, column, middle - h, column + width, track[net] + half[net])
            c.vias(2, column, track[net] - half[net], column + width, track[net] + half[net])
            reach[net] += [column, column + width]
            column -= 0.4

        # qdac ports: columns up to the channel, or labelled where they end
        for net in list(dac.pins):
            for layer, x0, y0, x1, y1 in pins(dac, net, (dx, dy)):
                if net in track:
                    ty = track[net]
                    c.rect(M4, x0, y0, x1, ty + half[net])
                    c.vias(2, x0, ty - half[net], x1, ty + half[net])
                    reach[net] += [x0, x1]
                else:
                    c.pin(net, layer, x0, y0, x1, y1)

        # channel tracks
        for net, xs in reach.items():
            ty, h = track[net], half[net]
            c.rect(M3, min(xs) - 0.4, ty - h, max(xs) + 0.4, ty + h)
            if net in self.ports and net not in ("vdd", "vss"):
                c.pin(net, M3, min(xs) - 0.4, ty - h, min(xs) + 0.6, ty + h)

        # supplies labelled where the DAC draws them: vdd on its TopMetal1 spine,
        # vss halfway along its column
        x0, y0, x1, y1 = self.dac_spine
        middle = (y0 + y1) / 2 + dy
        c.pin("vdd", TM1, x0 + dx, middle - 2.0, x1 + dx, middle + 2.0)
        x0, y0, x1, y1 = self.dac_columns["vss"]
        middle = (y0 + y1) / 2 + dy
        c.pin("vss", M4, x0 + dx, middle - 1.0, x1 + dx, middle + 1.0)

        # tank ports on the bank's own pins
        for net in ("tp", "tn"):
            layer, x0, y0, x1, y1 = pins(bank, net, (0, 0))[0]
            c.pin(net, layer, x0, y0, x1, y1)


def build():
    netlist = {}
    for block in ("capbank", "qpair", "qdac", "core"):
        netlist.update(read_subckts(os.path.join(ROOT, "cells", block + ".spice")))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    devices = Devices(library)
    blocks = {"capbank": Bank(netlist), "qpair": Pair(netlist), "qdac": Dac(netlist)}
    for block in blocks.values():
        block.want(devices)
    devices.build()

    os.makedirs(BUILD, exist_ok=True)
    cells, canvases = {}, {}
    for name, block in blocks.items():
        cells[name] = library.new_cell(name)
        canvases[name] = Canvas(cells[name], devices)
        block.draw(canvases[name])
    cells["core"] = library.new_cell("core")
    core = Core(netlist)
    core.dac_columns = blocks["qdac"].router.spans
    core.dac_spine = blocks["qdac"].router.spine
    core.bank_edge = blocks["capbank"].edge
    core.draw(Canvas(cells["core"], devices), cells, canvases)

    # qpair and qdac share the reference row, so only these two stand alone
    for name in ("capbank", "core"):
        top = cells[name]
        path = os.path.join(BUILD, name + ".gds")
        single = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in [top] + top.dependencies(True):
            single.add(cell)
        single.write_gds(path)
        print(f"layout: wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    build()
