# ============================================================================
# test_tables.py  device tables against device physics
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import tables

CORNERS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "corners.toml"
CORNERS      = ("tt", "slow_cold", "fast_hot")
LENGTHS      = (0.13e-6, 0.5e-6)

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# Forward ideality nf of the npn13G2 model card. With it, gm at 100 uA is 4 % under
# ic/(nf kT/q) at tt, while against plain ic/(kT/q) it is 6 % under.
NF = 1.018


def thermal_voltage(corner):
    with open(CORNERS_FILE, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    return BOLTZMANN * (entries[corner]["temp"] + 273.15) / CHARGE


# ---------------------------------------------------------------- npn13G2
def test_npn_gm_follows_collector_current():
    npn = tables.npn("tt")
    for ic in np.geomspace(1e-5, 1e-4, 5):
        ideal = ic / (NF * thermal_voltage("tt"))
        assert npn.at_ic(ic).gm == pytest.approx(ideal, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_npn_vbe_per_decade(corner):
    npn = tables.npn(corner)
    decade = thermal_voltage(corner) * math.log(10)
    for low in (1e-6, 1e-5):
        step = npn.at_ic(10 * low).vbe - npn.at_ic(low).vbe
        assert step == pytest.approx(decade, rel=0.10)


@pytest.mark.parametrize("nx", (1, 2))
@pytest.mark.parametrize("corner", CORNERS)
def test_npn_beta_range(corner, nx):
    beta = tables.npn(corner, nx).columns["beta"]
    assert np.all((beta > 100) & (beta < 3000))


@pytest.mark.parametrize("nx", (1, 2))
@pytest.mark.parametrize("corner", CORNERS)
def test_npn_ft_peaks_inside_table(corner, nx):
    npn = tables.npn(corner, nx)
    peak = npn.peak_ft()
    assert 10e9 < peak.ft < 400e9
    assert npn.ic[0] < peak.ic < npn.ic[-1]


def test_npn_lookup_hits_rows():
    npn = tables.npn("tt")
    row = 20
    point = npn.at_ic(npn.ic[row])
    assert point.vbe == pytest.approx(npn.columns["vbe_v"][row])
    assert point.ft == pytest.approx(npn.columns["ft_hz"][row])
    with pytest.raises(ValueError):
        npn.at_ic(1e-9)


# ---------------------------------------------------------------- lv mos
@pytest.mark.parametrize("kind", ("nmos", "pmos"))
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("length", LENGTHS)
def test_mos_gm_id_falls_with_overdrive(kind, corner, length):
    columns = tables.mos(kind, corner, length).columns
    assert np.all(np.diff(columns["vov_v"]) > 0)
    assert np.all(np.diff(columns["gm_id"]) < 0)


@pytest.mark.parametrize("length", LENGTHS)
def test_nmos_weak_inversion_gm_id(length):
    columns = tables.mos("nmos", "tt", length).columns
    row = int(np.argmin(np.abs(columns["vov_v"] + 0.1)))
    assert 0.95 * 20 < columns["gm_id"][row] < 1.05 * 30


def test_mos_lookup():
    nmos = tables.mos("nmos", "tt", 0.13e-6)
    point = nmos.at_gm_id(10)
    assert 0 < point.vov < 0.3
    assert point.vgs == pytest.approx(nmos.vth + point.vov)
    assert point.id_w > 0
    with pytest.raises(ValueError):
        nmos.at_gm_id(100)
    with pytest.raises(ValueError):
        tables.mos("nmos", "tt", 0.2e-6)


# ---------------------------------------------------------------- loader
def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="sweep.py"):
        tables.npn("tt", folder=tmp_path)
    with pytest.raises(FileNotFoundError, match="lv_nmos_tt.csv"):
        tables.mos("nmos", "tt", 0.13e-6, folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "npn13g2_tt.csv"
    path.write_text("# broken\nic_a,vbe_v\n1e-6,0.66\n1e-5,zero\n")
    with pytest.raises(ValueError, match=":4:"):
        tables.npn("tt", folder=tmp_path)


def test_empty_table_fails(tmp_path):
    (tmp_path / "lv_pmos_tt.csv").write_text("# header only\nl_m,vgs_v\n")
    with pytest.raises(ValueError, match="no data"):
        tables.mos("pmos", "tt", 0.13e-6, folder=tmp_path)
