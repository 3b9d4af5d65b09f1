# ============================================================================
# tables.py  load and interpolate the device tables
# ============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np

FOLDER = Path(__file__).resolve().parent / "tables"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}, run python3 sizing/sweep.py to make it")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: garbled row {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def _interpolate(x, xs, ys, what):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{what} {x:g} is outside the table ({xs[0]:g} to {xs[-1]:g})")
    return float(np.interp(x, xs, ys))


# ---------------------------------------------------------------- npn13G2
class Npn:
    def __init__(self, columns):
        self.columns = columns
        self.ic = columns["ic_a"]

    def at_ic(self, ic):
        log_ic = np.log(self.ic)
        point = {"ic": ic}
        for name, column in (("vbe", "vbe_v"), ("beta", "beta")):
            point[name] = _interpolate(np.log(ic), log_ic, self.columns[column], "ic")
        for name, column in (("gm", "gm_s"), ("ft", "ft_hz"), ("cpi", "cpi_f"), ("rpi", "rpi_ohm")):
            point[name] = np.exp(_interpolate(np.log(ic), log_ic, np.log(self.columns[column]), "ic"))
        return SimpleNamespace(**point)

    def peak_ft(self):
        index = int(np.argmax(self.columns["ft_hz"]))
        return SimpleNamespace(ic=float(self.ic[index]), ft=float(self.columns["ft_hz"][index]))


def npn(corner, nx=1, folder=FOLDER):
    name = f"npn13g2_{corner}.csv" if nx == 1 else f"npn13g2_nx{nx}_{corner}.csv"
    return Npn(load(Path(folder) / name))


# ---------------------------------------------------------------- lv mos
class Mos:
    def __init__(self, columns, length):
        lengths = np.unique(columns["l_m"])
        rows = np.isclose(columns["l_m"], length, rtol=1e-6, atol=0)
        if not rows.any():
            raise ValueError(f"no rows for L {length:g} m, the table holds {lengths.tolist()}")
        self.columns = {name: values[rows] for name, values in columns.items()}
        self.vth = float(np.mean(self.columns["vgs_v"] - self.columns["vov_v"]))

    def at_gm_id(self, gm_id):
        # Only the part above the gm/ID peak can be inverted, because it falls monotonically.
        start = int(np.argmax(self.columns["gm_id"]))
        falling = self.columns["gm_id"][start:][::-1]
        if np.any(np.diff(falling) <= 0):
            raise ValueError("gm/ID does not fall monotonically above its peak")
        width = self.columns["id_a"] / self.columns["id_w"]

        def pick(values, log=False):
            values = values[start:][::-1]
            if log:
                return float(np.exp(_interpolate(gm_id, falling, np.log(values), "gm/ID")))
            return _interpolate(gm_id, falling, values, "gm/ID")

        return SimpleNamespace(
            gm_id=gm_id,
            vgs=pick(self.columns["vgs_v"]),
            vov=pick(self.columns["vov_v"]),
            id_w=pick(self.columns["id_w"], log=True),
            gds_w=pick(self.columns["gds_s"] / width, log=True),
            cgg_w=pick(self.columns["cgg_f"] / width, log=True),
        )


def mos(kind, corner, length, folder=FOLDER):
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    return Mos(load(Path(folder) / f"lv_{kind}_{corner}.csv"), length)
