# ============================================================================
# test_iip3.py  post script of the two-tone intercept bench
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "iip3.py"
spec = importlib.util.spec_from_file_location("iip3_post", SCRIPT)
iip3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iip3)

F1, F2    = 1.58e9, 1.59e9
GAIN      = 3.0          # EMF to differential output
IIP3_DBM  = -16.0
LEVELS    = {"low": -40.0, "high": -30.0}
STOP      = 140e-9


# ---------------------------------------------------------------- synthetic bench
def emf(dbm):
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def cubic():
    """y = a x - b x^3 with its intercept EMF at IIP3_DBM."""
    return GAIN, GAIN * 4 / (3 * emf(IIP3_DBM) ** 2)


def times(seed):
    """Uneven solver-like steps of 12 to 20 ps."""
    steps = np.random.default_rng(seed).uniform(12e-12, 20e-12, int(STOP / 12e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= STOP]


def write_bench(folder, tau=3e-9, fifth=0.0, skip=()):
    a, b = cubic()
    lines = ["f0 1.585e9", f"f1 {F1}", f"f2 {F2}"]
    for number, (name, dbm) in enumerate(LEVELS.items()):
        lines.append(f"emf_{name} {emf(dbm)}")
        t = times(number)
        x = emf(dbm) * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
        y = a * x - b * x ** 3 + fifth * x ** 5
        y += 0.05 * np.exp(-t / tau) * np.sin(2 * np.pi * 1.585e9 * t)
        if name not in skip:
            rows = [" time v(lp) v(ln)"]
            rows += [f" {ti:.10e} {1.07 + yi / 2:.10e} {1.07 - yi / 2:.10e}"
                     for ti, yi in zip(t, y)]
            (folder / f"iip3_{name}.dat").write_text("\n".join(rows) + "\n")
    (folder / "iip3.txt").write_text("\n".join(lines) + "\n")


def expected(dbm):
    """Output tone and product amplitudes of one level, the tone with its
    9/4 b A^3 compression."""
    a, b = cubic()
    amplitude = emf(dbm)
    return a * amplitude - 9 / 4 * b * amplitude ** 3, 3 / 4 * b * amplitude ** 3


def output_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 200 / 1e-3)


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ---------------------------------------------------------------- known answer
def test_cubic_stage(tmp_path, capsys):
    write_bench(tmp_path)
    assert iip3.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    intercepts = []
    for name, dbm in LEVELS.items():
        fundamental, third = expected(dbm)
        intercepts.append(dbm + output_dbm(fundamental) / 2 - output_dbm(third) / 2)
        assert found[f"{name}_pin_dbm"] == pytest.approx(dbm, abs=1e-6)
        assert found[f"{name}_fund_dbm"] == pytest.approx(output_dbm(fundamental), abs=0.01)
        assert found[f"{name}_im3_dbm"] == pytest.approx(output_dbm(third), abs=0.01)
        assert found[f"{name}_iip3_dbm"] == pytest.approx(intercepts[-1], abs=0.01)
    assert found["low_iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert found["iip3_dbm"] == pytest.approx(np.mean(intercepts), abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert found["gain_db"] == pytest.approx(
        output_dbm(expected(LEVELS["low"])[0]) - LEVELS["low"], abs=0.01)


# ---------------------------------------------------------------- refusals
def test_missing_level(tmp_path, capsys):
    write_bench(tmp_path, skip=("high",))
    assert iip3.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_record(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "iip3_low.dat"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert iip3.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_setup(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "iip3.txt").write_text(f"f1 {F1}\nf2 {F2}\n")
    assert iip3.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_unsettled_output(tmp_path, capsys):
    write_bench(tmp_path, tau=40e-9)
    assert iip3.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_levels_disagree(tmp_path, capsys):
    # A fifth-order term lifts the high level's products well off 3 dB/dB.
    a, b = cubic()
    write_bench(tmp_path, fifth=30 * b / emf(IIP3_DBM) ** 2)
    assert iip3.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
