#!/usr/bin/env python3
# ============================================================================
# sweep.py  npn13G2 and LV MOS tables from ngspice
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT         = Path(__file__).resolve().parent.parent
CORNERS_FILE = ROOT / "signoff" / "corners.toml"
DEFAULT_OUT  = Path(__file__).resolve().parent / "tables"
KIT          = "ihp-sg13g2"

MAX_PROCESSES = 3
TIMEOUT_S     = 600

# ---------------------------------------------------------------- conditions
VCE             = 0.6
NX_VALUES       = (1, 2)
IC_LOW          = 1e-6
IC_HIGH_PER_NX  = 3e-3
IC_PER_DECADE   = 20
VBE_START       = 0.45
VBE_STOP        = 1.15
VBE_STEP        = 1e-3
AC_START        = 1e4
AC_STOP         = 3e12
AC_PER_DECADE   = 20
CIN_FREQUENCY   = 1e9

VDS             = 0.6
MOS_W           = 1e-6
MOS_LENGTHS     = (0.13e-6, 0.5e-6)
DIFFUSION       = 0.29e-6
VGS_STEP        = 0.01
VOV_LOW         = -0.1
VOV_HIGH        = 0.5

class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------- corners
@dataclass
class Corner:
    name: str
    sections: dict
    vdd: float
    temp: float

    def lib_lines(self):
        files = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib",
                 "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}
        return [f".lib {files[kind]} {section}" for kind, section in self.sections.items()]

    def section_text(self):
        return " ".join(self.sections.values())


def load_corners(path=CORNERS_FILE):
    if not path.is_file():
        raise SweepError(f"corner file {path} not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if data.get("kit") != KIT:
        raise SweepError(f"{path} names kit {data.get('kit')!r}, expected {KIT}")
    corners = []
    for entry in data["corner"]:
        sections = {
            "mos": f"mos_{entry['process']}",
            "res": f"res_{entry.get('res', 'typ')}",
            "cap": f"cap_{entry.get('cap', 'typ')}",
            "hbt": f"hbt_{entry.get('hbt', 'typ')}",
        }
        corners.append(Corner(entry["name"], sections, float(entry["vdd"]), float(entry["temp"])))
    return corners


# ---------------------------------------------------------------- ngspice runs
def prepare_run_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit} not found")
    folder = Path(tempfile.mkdtemp(prefix="sizing_sweep_", dir="/tmp"))
    text = spiceinit.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return folder


# At fast_hot the VBIC self-heating model hands ngspice a NaN temperature on the first
# iteration of every operating point, which then converges by gmin stepping through
# singular-matrix warnings. These are not treated as errors, because every bias point
# is checked against its target current afterwards.
ERROR_PATTERN = re.compile(
    r"error|aborted|failed|no convergence|timestep too small|cannot open",
    re.IGNORECASE)


def run_deck(folder, name, lines):
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{deck} stalled for {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or bad:
        detail = "\n  ".join(bad[:5]) or f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed on {deck}:\n  {detail}")
    return log


def read_wrdata(path, columns):
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise SweepError(f"{path} lacks {missing}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SweepError(f"{path} is garbled")
    return {column: data[:, names.index(column)] for column in columns}


def deck_head(title, filename, description, corner):
    return [
        title,
        "* " + "=" * 76,
        f"* {filename}  {description}",
        "* " + "=" * 76,
        *corner.lib_lines(),
        f".temp {corner.temp:g}",
    ]


def control_head():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# ---------------------------------------------------------------- npn decks
def npn_device(nx):
    return f"q.x{nx}.qnpn13g2"


def npn_dc_deck(corner):
    name = f"npn_dc_{corner.name}"
    lines = deck_head(f"npn13G2 Vbe sweep, corner {corner.name}", f"{name}.cir",
                      "npn13G2 Gummel sweep at fixed Vce", corner)
    lines.append(f"vb   b  0  {VBE_START}")
    for nx in NX_VALUES:
        lines += [f"vs{nx}  b  b{nx}  0",
                  f"vc{nx}  c{nx}  0  {VCE}",
                  f"x{nx}   c{nx}  b{nx}  0  0  npn13G2  Nx={nx}"]
    vectors = ["v(b)"]
    for nx in NX_VALUES:
        vectors += [f"i(vc{nx})", f"i(vs{nx})", f"@{npn_device(nx)}[gm]", f"@{npn_device(nx)}[gpi]"]
    lines += control_head()
    lines += [f"save {' '.join(vectors)}",
              f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}",
              f"wrdata {name}.dat {' '.join(vectors[1:])}",
              ".endc", ".end"]
    return name, lines


def npn_ac_deck(corner, nx, vbe_values):
    name = f"npn_ac_{corner.name}_nx{nx}"
    lines = deck_head(f"npn13G2 small signal, corner {corner.name}, Nx {nx}", f"{name}.cir",
                      "npn13G2 h21 and input admittance", corner)
    lines += [f"vb  b  0  {VBE_START}  ac 1",
              f"vc  c  0  {VCE}",
              f"x1  c  b  0  0  npn13G2  Nx={nx}"]
    lines += control_head()
    for index, vbe in enumerate(vbe_values):
        lines += [f"alter vb dc = {vbe:.7f}",
                  "op",
                  f"wrdata {name}_op{index:03d}.dat i(vc) i(vb)",
                  f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                  "let h21 = mag(i(vc)/i(vb))",
                  "let cin = -imag(i(vb))/(2*pi*real(frequency))",
                  f"wrdata {name}_ac{index:03d}.dat h21 cin"]
    lines += [".endc", ".end"]
    return name, lines


def ic_targets(nx):
    count = int(np.floor(IC_PER_DECADE * np.log10(IC_HIGH_PER_NX * nx / IC_LOW) + 1e-9))
    return IC_LOW * 10 ** (np.arange(count + 1) / IC_PER_DECADE)


def npn_dc_points(folder, corner, nx):
    columns = [f"i(vc{nx})", f"i(vs{nx})", f"@{npn_device(nx)}[gm]", f"@{npn_device(nx)}[gpi]"]
    raw = read_wrdata(folder / f"npn_dc_{corner.name}.dat", ["v-sweep"] + columns)
    vbe = raw["v-sweep"]
    if vbe.size != round((VBE_STOP - VBE_START) / VBE_STEP) + 1:
        raise SweepError(f"Vbe sweep at {corner.name} stopped at {vbe[-1]:.3f} V")
    ic = -raw[columns[0]]
    ib = raw[columns[1]]
    gm = raw[columns[2]]
    gpi = raw[columns[3]]

    targets = ic_targets(nx)
    window = (ic > 0.3 * targets[0]) & (ic < 3 * targets[-1])
    if ic.max() < targets[-1] or ic.min() > targets[0]:
        raise SweepError(f"Vbe sweep at {corner.name}, Nx {nx} does not span "
                         f"{targets[0]:.2e} to {targets[-1]:.2e} A")
    if np.any(np.diff(ic[window]) <= 0) or np.any(ib[window] <= 0):
        raise SweepError(f"collector or base current not monotonic at {corner.name}, Nx {nx}")

    log_ic = np.log(ic[window])
    log_target = np.log(targets)
    return {
        "ic_a": targets,
        "vbe_v": np.interp(log_target, log_ic, vbe[window]),
        "gm_s": np.exp(np.interp(log_target, log_ic, np.log(gm[window]))),
        "beta": targets / np.exp(np.interp(log_target, log_ic, np.log(ib[window]))),
        "rpi_ohm": 1 / np.exp(np.interp(log_target, log_ic, np.log(gpi[window]))),
    }


def transit_frequency(frequency, h21, label):
    beta_low = h21[0]
    if h21[1] < 0.98 * beta_low:
        raise SweepError(f"{label}: |h21| is not flat at {frequency[0]:g} Hz")
    below = np.nonzero(h21 < beta_low / 10)[0]
    if below.size == 0 or below[0] + 1 >= h21.size:
        raise SweepError(f"{label}: |h21| never falls to a tenth of its low-frequency value")
    index = below[0]
    slope = np.diff(np.log(h21[index - 1:index + 2])) / np.diff(np.log(frequency[index - 1:index + 2]))
    if np.any(np.abs(slope + 1) > 0.15):
        raise SweepError(f"{label}: |h21| slope {slope} is not 20 dB/dec at the fT point")
    span = [index, index - 1]
    log_product = np.interp(np.log(beta_low / 10), np.log(h21[span]), np.log(frequency[span] * h21[span]))
    return float(np.exp(log_product))


def npn_ac_points(folder, corner, nx, targets):
    name = f"npn_ac_{corner.name}_nx{nx}"
    ft = np.empty(len(targets))
    cin = np.empty(len(targets))
    for index, target in enumerate(targets):
        label = f"{corner.name}, Nx {nx}, ic {target:.3e} A"
        bias = read_wrdata(folder / f"{name}_op{index:03d}.dat", ["i(vc)"])
        ic = -bias["i(vc)"][0]
        if abs(ic / target - 1) > 0.01:
            raise SweepError(f"{label}: operating point gives ic {ic:.4e} A")
        ac = read_wrdata(folder / f"{name}_ac{index:03d}.dat", ["frequency", "h21", "cin"])
        ft[index] = transit_frequency(ac["frequency"], ac["h21"], label)
        cin[index] = np.exp(np.interp(np.log(CIN_FREQUENCY), np.log(ac["frequency"]), np.log(ac["cin"])))
    return ft, cin


# ---------------------------------------------------------------- mos decks
MOS_OP_VARIABLES = ("vth", "gm", "gds", "cgg", "cgsol", "cgdol")


def mos_deck(corner, kind):
    name = f"{kind}_{corner.name}"
    sign = 1 if kind == "nmos" else -1
    area = MOS_W * DIFFUSION
    perimeter = 2 * (MOS_W + DIFFUSION)
    lines = deck_head(f"sg13_lv_{kind} Vgs sweep, corner {corner.name}", f"{name}.cir",
                      f"sg13_lv_{kind} transfer sweep at fixed Vds", corner)
    lines.append("vg  g  0  0")
    vectors = ["v(g)"]
    for index, length in enumerate(MOS_LENGTHS):
        device = f"n.xm{index}.nsg13_lv_{kind}"
        lines += [f"vd{index}  d{index}  0  {sign * VDS}",
                  f"xm{index}  d{index}  g  0  0  sg13_lv_{kind}  w={MOS_W:g} l={length:g} ng=1"
                  f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]
        vectors += [f"i(vd{index})"] + [f"@{device}[{item}]" for item in MOS_OP_VARIABLES]
    lines += control_head()
    lines += [f"save {' '.join(vectors)}",
              f"dc vg 0 {sign * corner.vdd:g} {sign * VGS_STEP:g}",
              f"wrdata {name}.dat {' '.join(vectors[1:])}",
              ".endc", ".end"]
    return name, lines


def mos_rows(folder, corner, kind):
    rows = []
    for index, length in enumerate(MOS_LENGTHS):
        device = f"n.xm{index}.nsg13_lv_{kind}"
        names = {item: f"@{device}[{item}]" for item in MOS_OP_VARIABLES}
        raw = read_wrdata(folder / f"{kind}_{corner.name}.dat",
                          ["v-sweep", f"i(vd{index})", *names.values()])
        vgs = np.abs(raw["v-sweep"])
        if vgs.size != round(corner.vdd / VGS_STEP) + 1:
            raise SweepError(f"{kind} sweep at {corner.name} stopped at {vgs[-1]:.3f} V")
        vth_op = np.abs(raw[names["vth"]])
        if np.ptp(vth_op) > 0.05 or not np.any(vgs > vth_op):
            raise SweepError(f"{kind} {corner.name} L {length:g}: no clear PSP vth")
        vth = float(np.interp(0, vgs - vth_op, vgs))
        vov = vgs - vth
        current = np.abs(raw[f"i(vd{index})"])
        gm = raw[names["gm"]]
        gds = raw[names["gds"]]
        cgg = raw[names["cgg"]] + raw[names["cgsol"]] + raw[names["cgdol"]]
        keep = (vov > VOV_LOW - VGS_STEP) & (vov < VOV_HIGH + VGS_STEP)
        if vov[keep][0] > VOV_LOW:
            raise SweepError(f"{kind} {corner.name} L {length:g}: sweep starts above Vov {VOV_LOW}")
        if np.any(current[keep] <= 0) or np.any(gm[keep] <= 0):
            raise SweepError(f"{kind} {corner.name} L {length:g}: nonpositive current or gm")
        for k in np.nonzero(keep)[0]:
            rows.append([length, vgs[k], vov[k], current[k], gm[k], gm[k] / current[k],
                         current[k] / MOS_W, gds[k], cgg[k]])
    return rows


# ---------------------------------------------------------------- csv output
def write_csv(path, comments, columns, rows):
    lines = [f"# {comment}" for comment in comments]
    lines.append(",".join(columns))
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def corner_comments(corner):
    return [
        "generated by sizing/sweep.py with ngspice, do not edit",
        f"corner {corner.name}: {corner.temp:g} C, supply {corner.vdd:g} V",
        f"model sections: {corner.section_text()}",
    ]


def npn_comments(corner, nx, targets):
    return corner_comments(corner) + [
        f"one npn13G2 with Nx={nx}, emitter and substrate (bn) at ground, Vce {VCE} V, self-heating on (selft=1)",
        f"ic runs from {targets[0]:.3g} A to {targets[-1]:.3g} A, below the model limit of 3 mA per Nx",
        f"Vbe swept from {VBE_START} V, where the sweep converges, in {VBE_STEP * 1e3:g} mV steps "
        "and interpolated to each ic",
        "gm_s and rpi_ohm are the intrinsic VBIC gm and 1/gpi, so re and rb are not included",
        "beta is the DC ratio ic/ib",
        "ft_hz is f*|h21| where |h21| has fallen to a tenth of its low-frequency value, on the 20 dB/dec slope",
        f"cpi_f is Im(Yin)/w at the base at {CIN_FREQUENCY:g} Hz, above the self-heating pole, with the collector "
        "AC-grounded, so it holds Cbe and Cbc and at high current is lowered by degeneration in re",
    ]


def mos_comments(corner, kind):
    return corner_comments(corner) + [
        f"one sg13_lv_{kind}, W {MOS_W * 1e6:g} um, ng 1, ad = as = W*0.29 um, pd = ps = 2*(W+0.29 um), bulk on source",
        f"|Vds| {VDS} V, |Vgs| on a {VGS_STEP * 1e3:g} mV grid up to the supply, magnitudes for pmos",
        "vov_v is Vgs minus vth, the PSP operating-point vth at this Vds and zero Vsb, read where Vgs = vth "
        "because it drifts a few mV with Vgs",
        "gm_s and gds_s are the PSP operating-point gm and gds, id_w is id_a per metre of width",
        "cgg_f is the PSP cgg plus the overlap terms cgsol and cgdol",
    ]


NPN_COLUMNS = ["ic_a", "vbe_v", "gm_s", "beta", "ft_hz", "cpi_f", "rpi_ohm"]
MOS_COLUMNS = ["l_m", "vgs_v", "vov_v", "id_a", "gm_s", "gm_id", "id_w", "gds_s", "cgg_f"]


def npn_filename(corner, nx):
    return f"npn13g2_{corner.name}.csv" if nx == 1 else f"npn13g2_nx{nx}_{corner.name}.csv"


# ---------------------------------------------------------------- main flow
def sweep(corners, out, keep):
    folder = prepare_run_folder()
    print(f"run folder {folder}", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
            first = [npn_dc_deck(corner) for corner in corners]
            first += [mos_deck(corner, kind) for corner in corners for kind in ("nmos", "pmos")]
            for job in [pool.submit(run_deck, folder, *deck) for deck in first]:
                job.result()

            dc_points = {(corner.name, nx): npn_dc_points(folder, corner, nx)
                         for corner in corners for nx in NX_VALUES}
            second = [npn_ac_deck(corner, nx, dc_points[corner.name, nx]["vbe_v"])
                      for corner in corners for nx in NX_VALUES]
            for job in [pool.submit(run_deck, folder, *deck) for deck in second]:
                job.result()

        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            for nx in NX_VALUES:
                points = dc_points[corner.name, nx]
                ft, cin = npn_ac_points(folder, corner, nx, points["ic_a"])
                points.update(ft_hz=ft, cpi_f=cin)
                rows = np.column_stack([points[column] for column in NPN_COLUMNS])
                write_csv(out / npn_filename(corner, nx), npn_comments(corner, nx, points["ic_a"]),
                          NPN_COLUMNS, rows)
            for kind in ("nmos", "pmos"):
                write_csv(out / f"lv_{kind}_{corner.name}.csv", mos_comments(corner, kind),
                          MOS_COLUMNS, mos_rows(folder, corner, kind))
    except Exception:
        print(f"run folder kept at {folder}", file=sys.stderr)
        raise
    if not keep:
        shutil.rmtree(folder)


def main():
    parser = argparse.ArgumentParser(description="Sweep npn13G2 and LV MOS into CSV tables.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder")
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: all)")
    parser.add_argument("--keep", action="store_true", help="keep the run folder under /tmp")
    args = parser.parse_args()

    corners = load_corners()
    if args.corner:
        unknown = set(args.corner) - {corner.name for corner in corners}
        if unknown:
            parser.error(f"unknown corner {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner.name in args.corner]
    try:
        sweep(corners, args.out, args.keep)
    except SweepError as error:
        sys.exit(f"sweep.py: {error}")
    print(f"tables written to {args.out}")


if __name__ == "__main__":
    main()
