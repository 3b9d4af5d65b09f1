# ============================================================================
# test_qstep.py  Q code step figures on synthetic records
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "qstep.py"

F0        = 1.6e9
TONE      = 1e-3
GAIN_FROM = 2.0
GAIN_TO   = 3.0
TAU       = 3e-9
STEP      = 30e-9
BACK      = 80e-9
STOP      = 130e-9
HEADER    = ["time", "v(lp)", "v(ln)", "v(xdut.tp)", "v(xdut.tn)",
             "in_emitters", "out_emitters", "v(iref)", "v(xdut.xbias.dn)",
             "v(xdut.gdac)", "v(xdut.vref_in)", "v(xdut.vref_out)"]


# ---------------------------------------------------------------- records
def pulse(t, start, stop, height):
    return np.where((t >= start) & (t < stop), height, 0.0)


def envelope(t):
    """Output amplitude: exponential settling after both steps."""
    low, high = 2 * TONE * GAIN_FROM, 2 * TONE * GAIN_TO
    amplitude = np.full(t.size, low)
    up = (t >= STEP) & (t < BACK)
    amplitude[up] = high + (low - high) * np.exp(-(t[up] - STEP) / TAU)
    back = t >= BACK
    amplitude[back] = low + (high - low) * np.exp(-(t[back] - BACK) / TAU)
    return amplitude


def record(in_events=(), out_events=(), gdac_events=(), in_shift=0.0):
    """Columns of a clean record. Each event is (start after STEP, length,
    relative height for currents or volts for gdac)."""
    t = np.arange(0, STOP + 1e-12, 20e-12)
    out = envelope(t) * np.cos(2 * np.pi * F0 * t)
    ripple = 0.02 * np.sin(2 * np.pi * F0 * t)

    in_level = 1 + ripple + pulse(t, STEP, BACK, in_shift)
    for start, length, height in in_events:
        in_level += pulse(t, STEP + start, STEP + start + length, height)
    out_level = np.ones(t.size)
    for start, length, height in out_events:
        out_level += pulse(t, STEP + start, STEP + start + length, height)
    gdac = np.full(t.size, 0.76)
    for start, length, height in gdac_events:
        gdac += pulse(t, STEP + start, STEP + start + length, height)

    return t, [out / 2, -out / 2, 1.2 + out, 1.2 - out, 0.28 * in_level,
               0.33 * out_level, np.full(t.size, 0.69), np.full(t.size, 0.5),
               gdac, np.full(t.size, 0.8), np.full(t.size, 0.8)]


def write(directory, t, columns, setup=None):
    lines = [" ".join(HEADER)]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in np.column_stack([t] + columns)]
    (directory / "qstep.dat").write_text("\n".join(lines) + "\n")
    if setup is None:
        setup = {"f0": F0, "tone": TONE, "step": STEP, "back": BACK,
                 "gain_from": GAIN_FROM, "gain_to": GAIN_TO}
    (directory / "qstep.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in setup.items()))


def run(directory):
    done = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(directory)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ---------------------------------------------------------------- known answers
def test_known_record(tmp_path):
    t, columns = record(in_events=[(2e-9, 5e-9, -0.03)])
    write(tmp_path, t, columns)
    code, figures, error = run(tmp_path)
    assert code == 0, error

    # A rectangular dip from 2 to 7 ns, through the ripple
    assert figures["up_in_worst_pct"] == pytest.approx(-3.0, abs=0.05)
    assert figures["up_in_beyond_ns"] == pytest.approx(7.0, abs=0.4)
    assert figures["up_in_final_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["up_out_worst_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["up_out_beyond_ns"] == 0
    assert figures["back_in_beyond_ns"] == 0

    # Settling of 2 to 3 from 2 mV a volt, tau 3 ns
    settle_up = 1e9 * TAU * np.log((GAIN_TO - GAIN_FROM) / (GAIN_TO * (1 - 10 ** -0.05)))
    settle_back = 1e9 * TAU * np.log((GAIN_TO - GAIN_FROM) / (GAIN_FROM * (10 ** 0.05 - 1)))
    assert figures["up_settle_ns"] == pytest.approx(settle_up, abs=0.2)
    assert figures["back_settle_ns"] == pytest.approx(settle_back, abs=0.2)
    assert figures["up_gain_db"] == pytest.approx(20 * np.log10(2 * GAIN_TO), abs=0.01)
    assert figures["back_gain_db"] == pytest.approx(20 * np.log10(2 * GAIN_FROM), abs=0.01)
    assert figures["up_gain_step_db"] == pytest.approx(20 * np.log10(GAIN_TO / GAIN_FROM), abs=0.01)
    assert figures["back_gain_step_db"] == pytest.approx(-20 * np.log10(GAIN_TO / GAIN_FROM), abs=0.01)
    assert figures["up_gain_error_db"] == pytest.approx(0, abs=0.01)
    assert figures["up_gain_match"] == 1
    assert figures["before_gain_error_db"] == pytest.approx(0, abs=0.01)


def test_current_that_stays_moved(tmp_path):
    t, columns = record(in_shift=0.02, gdac_events=[(0, BACK - STEP, 2e-3)])
    write(tmp_path, t, columns)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["up_gdac_final_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["back_gdac_final_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["up_in_final_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["up_in_beyond_ns"] == pytest.approx(1e9 * (BACK - STEP), abs=0.5)
    assert figures["back_in_worst_pct"] == pytest.approx(-1.96, abs=0.05)


def test_gain_mismatch(tmp_path):
    t, columns = record()
    setup = {"f0": F0, "tone": TONE, "step": STEP, "back": BACK,
             "gain_from": GAIN_FROM, "gain_to": GAIN_TO * 10 ** (1 / 20)}
    write(tmp_path, t, columns, setup)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["up_gain_error_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["up_gain_match"] == 0
    assert figures["back_gain_match"] == 1


# ---------------------------------------------------------------- worst of two
@pytest.mark.parametrize("first, second, expected", [
    (-0.02, 0.05, 0.05), (0.05, -0.02, 0.05),
    (0.02, -0.05, -0.05), (-0.05, 0.02, -0.05)])
def test_worst_of_two(tmp_path, first, second, expected):
    t, columns = record(out_events=[(1e-9, 3e-9, first), (5e-9, 2e-9, second)],
                        gdac_events=[(1e-9, 3e-9, first / 10), (5e-9, 2e-9, second / 10)])
    write(tmp_path, t, columns)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["up_out_worst_pct"] == pytest.approx(100 * expected, abs=0.05)
    assert figures["up_out_beyond_ns"] == pytest.approx(7.0, abs=0.4)
    assert figures["up_gdac_move_mv"] == pytest.approx(100 * expected, abs=1e-3)
    assert figures["up_gate_move_mv"] == pytest.approx(100 * expected, abs=1e-3)
    assert figures["up_gdac_final_mv"] == pytest.approx(0, abs=1e-6)


# ---------------------------------------------------------------- refused inputs
def garble(directory):
    path = directory / "qstep.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(directory):
    path = directory / "qstep.dat"
    rows = [line.split()[:-1] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def put_nan(directory):
    path = directory / "qstep.dat"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[5] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_setup_line(directory):
    path = directory / "qstep.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("gain_to")))


def garble_setup(directory):
    path = directory / "qstep.txt"
    path.write_text(path.read_text().replace("gain_from 2.0", "gain_from two"))


def cut_record(directory):
    path = directory / "qstep.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")


@pytest.mark.parametrize("damage", [
    lambda directory: (directory / "qstep.dat").unlink(),
    lambda directory: (directory / "qstep.txt").unlink(),
    lambda directory: (directory / "qstep.dat").write_text(""),
    garble, drop_column, put_nan, drop_setup_line, garble_setup, cut_record])
def test_refused(tmp_path, damage):
    t, columns = record()
    write(tmp_path, t, columns)
    damage(tmp_path)
    code, figures, error = run(tmp_path)
    assert code != 0
    assert figures == {}
    assert error.startswith("qstep:")
