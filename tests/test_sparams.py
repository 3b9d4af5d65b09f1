# ============================================================================
# test_sparams.py  drive files to mixed-mode S
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import sparams
from meas.wrdata import MeasError
from synth import HEADER, MIXED, post, post_command, write_sweep

F = np.linspace(1e9, 2e9, 11)


def load(directory):
    return sparams.load([directory / f"ac_{drive}.dat" for drive in ("d1", "d2")])


def through(pairs):
    """Single-ended S of matched lines between (input, output, gain) ports."""
    s = np.zeros((len(F), 4, 4), dtype=complex)
    for port_in, port_out, gain in pairs:
        s[:, port_out, port_in] = gain
        s[:, port_in, port_out] = gain
    return s


# ---------------------------------------------------------------- port order
def test_ideal_differential_through(tmp_path):
    write_sweep(tmp_path, F, through([(0, 2, 1.0), (1, 3, 1.0)]))
    mixed = load(tmp_path)
    assert np.allclose(np.abs(mixed.sdd21), 1, atol=1e-9)
    assert np.allclose(mixed.scd21, 0, atol=1e-9)
    assert np.allclose(mixed.sdd11, 0, atol=1e-9)
    assert mixed.sdd.shape == (len(F), 2, 2)


def test_imbalanced_through(tmp_path):
    write_sweep(tmp_path, F, through([(0, 2, 1.0), (1, 3, 0.5)]))
    mixed = load(tmp_path)
    assert np.allclose(mixed.sdd21, 0.75, atol=1e-9)
    assert np.allclose(mixed.scd21, 0.25, atol=1e-9)


def test_crossed_through_inverts(tmp_path):
    write_sweep(tmp_path, F, through([(0, 3, 1.0), (1, 2, 1.0)]))
    mixed = load(tmp_path)
    assert np.allclose(mixed.sdd21, -1, atol=1e-9)
    assert np.allclose(mixed.scd21, 0, atol=1e-9)


def test_every_entry_against_wave_transform(tmp_path):
    rng = np.random.default_rng(7)
    s = 0.4 * (rng.normal(size=(len(F), 4, 4))
               + 1j * rng.normal(size=(len(F), 4, 4)))
    write_sweep(tmp_path, F, s)
    mixed = load(tmp_path)
    assert np.allclose(mixed.s[:, :, :2], (MIXED @ s @ MIXED.T)[:, :, :2],
                       atol=1e-8)
    assert np.isnan(mixed.s[:, :, 2:]).all()


def test_one_drive_gives_no_two_port(tmp_path):
    write_sweep(tmp_path, F, through([(0, 2, 1.0), (1, 3, 1.0)]), drives=("d1",))
    mixed = sparams.load([tmp_path / "ac_d1.dat"])
    assert np.allclose(np.abs(mixed.sdd21), 1, atol=1e-9)
    with pytest.raises(MeasError, match="port d2 was not driven"):
        mixed.sdd


def test_unknown_drive(tmp_path):
    write_sweep(tmp_path, F, through([(0, 2, 1.0)]), drives=("d1",))
    (tmp_path / "ac_d1.dat").replace(tmp_path / "ac_c1.dat")
    with pytest.raises(MeasError, match="no drive named 'c1'"):
        sparams.load([tmp_path / "ac_c1.dat"])


# ---------------------------------------------------------------- ngspice
@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    """Run the gm stage and tank deck, return its folder and parameters."""
    deck = Path(__file__).parent / "cases" / "diff_tank.cir"
    directory = tmp_path_factory.mktemp("diff_tank")
    shutil.copy(deck, directory)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    line = re.search(r"^\.param (.*)$", deck.read_text(), re.M).group(1)
    values = {name: float(value)
              for name, value in (item.split("=") for item in line.split())}
    return directory, values


def expected(f, values):
    """Closed form: input reflection r, drive split into a differential part
    through the tank and a common part into the 25 ohm ports."""
    omega = 2 * np.pi * f
    tank = 1 / (1 / values["rt"] + 1j * omega * values["ct"]
                + 1 / (1j * omega * values["lt"]) + 1 / 100)
    r = (2 * values["rin"] - 100) / (2 * values["rin"] + 100)
    gm, k = values["gm"], values["k"]
    return {"sdd11": np.full(len(f), r),
            "sdd21": (1 + r) * (1 + k) / 2 * gm * tank,
            "scd21": np.full(len(f), (1 + r) * 100 * (1 - k) / 2 * gm)}


def test_tank_through_reader(tank):
    directory, values = tank
    mixed = load(directory)
    for name, curve in expected(mixed.f, values).items():
        assert np.allclose(getattr(mixed, name), curve, rtol=1e-5, atol=1e-7), name


def test_tank_gain_and_rejection(tank):
    directory, values = tank
    reff = 1 / (1 / values["rt"] + 1 / 100)
    f0 = 1 / (2 * np.pi * np.sqrt(values["lt"] * values["ct"]))
    q = reff * np.sqrt(values["ct"] / values["lt"])
    curves = expected(np.array([f0]), values)

    code, figures, error = post_command("gain", "--dir", directory)
    assert code == 0, error
    assert figures["f0_ghz"] == pytest.approx(f0 / 1e9, rel=1e-3)
    assert figures["loaded_q"] == pytest.approx(q, rel=5e-3)
    assert figures["sdd21_db"] == pytest.approx(
        sparams.db(curves["sdd21"][0]), abs=0.01)
    assert figures["sdd11_db"] == pytest.approx(
        sparams.db(curves["sdd11"][0]), abs=0.01)

    code, figures, error = post("mm", "--dir", directory)
    assert code == 0, error
    assert figures["rejection_db"] == pytest.approx(
        sparams.db(curves["sdd21"][0] / curves["scd21"][0]), abs=0.01)


# ---------------------------------------------------------------- bad files
@pytest.fixture
def good(tmp_path):
    write_sweep(tmp_path, F, through([(0, 2, 1.0), (1, 3, 1.0)]))
    return tmp_path


def spoil(path, row, text):
    lines = path.read_text().splitlines()
    lines[row] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(good):
    (good / "ac_d2.dat").unlink()
    with pytest.raises(MeasError, match="ac_d2.dat: cannot read"):
        load(good)


def test_wrong_column_count(good):
    path = good / "ac_d2.dat"
    row = path.read_text().splitlines()[4]
    spoil(path, 4, row.rsplit(maxsplit=1)[0])
    with pytest.raises(MeasError, match="ac_d2.dat:5: 8 columns, expected 9"):
        load(good)


def test_nan(good):
    path = good / "ac_d1.dat"
    row = path.read_text().splitlines()[2]
    spoil(path, 2, row.rsplit(maxsplit=1)[0] + " nan")
    with pytest.raises(MeasError, match="ac_d1.dat:3: NaN"):
        load(good)


def test_garbled_number(good):
    path = good / "ac_d2.dat"
    spoil(path, 6, " ".join(["1.0e9", "abc"] + ["0"] * 7))
    with pytest.raises(MeasError, match="ac_d2.dat:7: not a number"):
        load(good)


def test_header_mismatch(good):
    spoil(good / "ac_d1.dat", 0, HEADER.replace("v(p3)", "v(q3)"))
    with pytest.raises(MeasError, match="ac_d1.dat: header"):
        load(good)


def test_frequency_mismatch(tmp_path):
    s = through([(0, 2, 1.0), (1, 3, 1.0)])
    write_sweep(tmp_path, F, s)
    write_sweep(tmp_path, F * 1.001, s, stem="shifted_")
    (tmp_path / "shifted_d2.dat").replace(tmp_path / "ac_d2.dat")
    with pytest.raises(MeasError, match="ac_d2.dat: frequencies differ"):
        load(tmp_path)


def test_too_few_rows(tmp_path):
    write_sweep(tmp_path, F[:2], through([(0, 2, 1.0)])[:2])
    with pytest.raises(MeasError, match="2 data rows"):
        load(tmp_path)
