# ============================================================================
# test_post.py  command line figures and failures
# ============================================================================

import numpy as np
import pytest

from synth import (band_edges, bandpass, clock, mixed, post, post_command,
                   single_ended, time_grid, write_sweep, write_wave)

F_TUNE = np.linspace(1.0e9, 2.5e9, 601)
F_STAB = np.linspace(0.1e9, 10e9, 100)
CODES  = range(16)


def write_codes(directory, f, smm_of_code):
    for code in CODES:
        write_sweep(directory, f, single_ended(smm_of_code(code)),
                    stem=f"ac_c{code}_p")


def tuned(order, q_of_code=lambda code: 40.0):
    """Code c peaks at 1.41 + 0.04 c GHz, or the reverse for order -1."""
    def f0(code):
        return 1.41e9 + 0.04e9 * (code if order > 0 else 15 - code)
    return f0, lambda code: mixed(F_TUNE, bandpass(F_TUNE, f0(code),
                                                   q_of_code(code), 3.0))


# ---------------------------------------------------------------- tune, qmax
@pytest.mark.parametrize("order", [1, -1])
def test_tune(tmp_path, order):
    f0, smm = tuned(order)
    write_codes(tmp_path, F_TUNE, smm)
    code, figures, error = post("tune", "--dir", tmp_path)
    assert code == 0, error

    assert figures["f0_lowest_ghz"] == pytest.approx(1.41, rel=1e-4)
    assert figures["f0_highest_ghz"] == pytest.approx(2.01, rel=1e-4)
    for code in CODES:
        assert figures[f"f0_c{code}_ghz"] == pytest.approx(f0(code) / 1e9,
                                                           rel=1e-4)

    # coverage counted on a fine grid from the exact band edges
    grid = np.linspace(1.45e9, 1.95e9, 500001)
    inside = np.zeros(grid.size, dtype=bool)
    for code in CODES:
        low, high = band_edges(f0(code), 40.0)
        inside |= (grid >= low) & (grid <= high)
    assert figures["coverage_pct"] == pytest.approx(100 * inside.mean(), abs=0.2)
    assert 50 < figures["coverage_pct"] < 99


@pytest.mark.parametrize("order, nearest", [(1, 10), (-1, 5)])
def test_qmax(tmp_path, order, nearest):
    _, smm = tuned(order, q_of_code=lambda code: 10.0 + code)
    write_codes(tmp_path, F_TUNE, smm)
    code, figures, error = post("qmax", "--dir", tmp_path)
    assert code == 0, error
    assert figures == pytest.approx({"loaded_q": 10.0 + nearest,
                                     "code": nearest}, rel=5e-3)


def test_tune_missing_code(tmp_path):
    write_codes(tmp_path, F_TUNE, tuned(1)[1])
    (tmp_path / "ac_c7_p2.dat").unlink()
    code, figures, error = post_command("tune", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "ac_c7_p2.dat: cannot read" in error


def test_tune_band_outside_sweep(tmp_path):
    f0, smm = tuned(1)
    write_codes(tmp_path, F_TUNE, lambda code: mixed(
        F_TUNE, bandpass(F_TUNE, 1.01e9 if code == 4 else f0(code), 40.0, 3.0)))
    code, _, error = post("tune", "--dir", tmp_path)
    assert code == 1
    assert "code 4" in error and "does not close below" in error


# ---------------------------------------------------------------- stab
def bump(f):
    return 0.5 + 0.5 * np.exp(-((f - 3e9) / 1e9) ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_stab(tmp_path, order):
    # With Sdd12 = 0 mu is 1 / |Sdd22|, worst at code 3 (or 12) and 3 GHz.
    def smm(code):
        code = code if order > 0 else 15 - code
        sdd22 = (0.97 if code == 3 else 0.5 + 0.02 * code) * bump(F_STAB)
        sdd11 = (0.4 if code == 7 else 0.1 + 0.01 * code) * bump(F_STAB)
        return mixed(F_STAB, 2.0, sdd11=sdd11, sdd22=sdd22, sdd12=0.0)

    write_codes(tmp_path, F_STAB, smm)
    code, figures, error = post("stab", "--dir", tmp_path)
    assert code == 0, error
    assert figures["mu_min"] == pytest.approx(1 / 0.97, rel=1e-4)
    assert figures["sdd11_max_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-3)


def test_stab_short_sweep(tmp_path):
    f = F_STAB[:50]
    write_codes(tmp_path, f, lambda code: mixed(f, 2.0))
    code, _, error = post("stab", "--dir", tmp_path)
    assert code == 1 and "does not span" in error


# ---------------------------------------------------------------- mm
@pytest.mark.parametrize("slope", [2, -2])
def test_rejection_at_f0(tmp_path, slope):
    # Scd21 is 0.1 at f0 and rises or falls away from it, so only the value
    # at f0 gives 20 dB.
    f = F_TUNE
    write_sweep(tmp_path, f, single_ended(mixed(
        f, bandpass(f, 1.7e9, 10.0, 1.0), scd21=0.1 * (f / 1.7e9) ** slope)))
    code, figures, error = post("mm", "--dir", tmp_path)
    assert code == 0, error
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.01)


# ---------------------------------------------------------------- transients
def test_osc(tmp_path):
    periods = [12e-9] * 6 + [10e-9, 9.6e-9, 9.45e-9, 9.42e-9] \
        + [9.39e-9, 9.41e-9] * 12
    edges, times, levels = clock(periods, start=2e-9)
    t = time_grid(edges[-1] + 5e-9, times)
    fdiv = np.interp(t, times, levels)

    # tank swing 300 mV early and 150 mV in the last 60 ns, a spike on tn
    amplitude = np.where(t < t[-1] - 60e-9, 0.3, 0.15)
    swing = amplitude * np.sin(2 * np.pi * 1.7e9 * t)
    spike = 0.6 * np.exp(-(((t - 20e-9) / 0.2e-9) ** 2))
    tp, tn = 1.0 + swing, 1.0 - swing + spike
    write_wave(tmp_path / "osc.dat", t, {"v(fdiv)": fdiv, "v(xdut.tp)": tp,
                                         "v(xdut.tn)": tn})

    code, figures, error = post("osc", "--dir", tmp_path, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx((edges[9] - 70e-9) * 1e9,
                                                 abs=1e-3)
    assert figures["fdiv_mhz"] == pytest.approx(1e-6 / 9.4e-9, rel=1e-5)
    assert figures["tank_swing_mv"] == pytest.approx(150.0, abs=1.0)
    assert tn.max() > tp.max() + 0.2
    assert figures["collector_peak_v"] == pytest.approx(tn.max(), abs=1e-5)
    assert "test_offset_pct" not in figures

    # 16 times 1/9.4 ns against f0 of 1.7 GHz, above and below
    for f0 in (1.7e9, 1.71e9):
        (tmp_path / "f0.txt").write_text(f"{f0:.6e}\n")
        code, figures, error = post("osc", "--dir", tmp_path, "--edge-ns", 70,
                                    "--vddd", 1.2, "--f0-file", "f0.txt")
        assert code == 0, error
        assert figures["test_offset_pct"] == pytest.approx(
            100 * (16 / 9.4e-9 - f0) / f0, abs=1e-3)
    (tmp_path / "f0.txt").write_text("-1\n")
    code, _, error = post("osc", "--dir", tmp_path, "--edge-ns", 70,
                          "--vddd", 1.2, "--f0-file", "f0.txt")
    assert code == 1 and "no frequency" in error


def test_ring(tmp_path):
    t = time_grid(120e-9)
    edge, tau = 30e-9, 8e-9
    differential = 0.4 * np.where(t < edge, 1, np.exp(-(t - edge) / tau)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    common = 0.05 * np.sin(2 * np.pi * 0.3e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + common + differential / 2,
                                          "v(xdut.tn)": 0.9 + common - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--edge-ns", 30)
    assert code == 0, error
    assert figures["decay_db"] == pytest.approx(
        20 * np.log10(np.e) * 50e-9 / tau, abs=0.05)
    assert figures["held_mv"] == pytest.approx(400, rel=0.01)


def test_ring_without_oscillation(tmp_path):
    # A tank that never started decays from nothing, which is no ringdown.
    t = time_grid(120e-9)
    differential = 1e-3 * np.where(t < 30e-9, 1, np.exp(-(t - 30e-9) / 8e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--edge-ns", 30)
    assert code == 1 and not figures
    assert "no oscillation held" in error


def test_chain(tmp_path):
    # 20 dB transducer gain between 100 ohm source and load needs
    # |Vout| = Vs sqrt(100 / 4) = 5 Vs.
    t = time_grid(100e-9)
    phase = 2 * np.pi * 1.7e9 * t
    out = 0.05 * np.cos(phase + 1.0) + 0.005 * np.cos(3 * phase) \
        + 0.2 * np.exp(-t / 4e-9) * np.sin(0.7 * phase)
    write_wave(tmp_path / "chain.dat", t, {"v(lp)": 0.6 + out / 2,
                                           "v(ln)": 0.6 - out / 2})
    code, figures, error = post("chain", "--dir", tmp_path, "--freq", 1.7e9,
                                "--vsource", 0.01, "--skip-ns", 60)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)

    code, figures, _ = post("chain", "--dir", tmp_path, "--freq", 1.7e9,
                            "--vsource", 0.01, "--skip-ns", 60,
                            "--rload", 50)
    assert figures["gain_db"] == pytest.approx(20.0 + 10 * np.log10(2), abs=0.01)

    (tmp_path / "tone.txt").write_text("1.7E+09\n")
    code, figures, error = post("chain", "--dir", tmp_path, "--freq-file", "tone.txt",
                                "--vsource", 0.01, "--skip-ns", 60)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_chain_frequency_file_garbled(tmp_path):
    t = time_grid(100e-9)
    write_wave(tmp_path / "chain.dat", t, {"v(lp)": t, "v(ln)": -t})
    (tmp_path / "tone.txt").write_text("f0 unknown\n")
    code, _, error = post("chain", "--dir", tmp_path, "--freq-file", "tone.txt",
                          "--vsource", 0.01, "--skip-ns", 60)
    assert code == 1 and "no frequency" in error
    code, _, error = post("chain", "--dir", tmp_path, "--freq-file", "absent.txt",
                          "--vsource", 0.01, "--skip-ns", 60)
    assert code == 1 and "no frequency" in error


# ---------------------------------------------------------------- failures
def test_missing_transient(tmp_path):
    code, figures, error = post_command("ring", "--dir", tmp_path, "--edge-ns", 30)
    assert code == 1 and not figures
    assert "ring.dat: cannot read" in error


def test_transient_with_nan(tmp_path):
    t = time_grid(100e-9)
    tp = np.sin(2 * np.pi * 1.7e9 * t)
    tp[500] = np.nan
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": tp, "v(xdut.tn)": -tp})
    code, _, error = post("ring", "--dir", tmp_path, "--edge-ns", 30)
    assert code == 1 and "NaN" in error


def test_transient_header_mismatch(tmp_path):
    t = time_grid(100e-9)
    write_wave(tmp_path / "chain.dat", t, {"v(ln)": t, "v(lp)": t})
    code, _, error = post("chain", "--dir", tmp_path, "--freq", 1.7e9,
                          "--vsource", 0.01, "--skip-ns", 60)
    assert code == 1 and "header" in error


def test_garbled_sweep(tmp_path):
    write_sweep(tmp_path, F_TUNE, single_ended(mixed(F_TUNE, 1.0)))
    with open(tmp_path / "ac_p1.dat", "a") as file:
        file.write("2.6e9 0 0 0\n")
    code, _, error = post("gain", "--dir", tmp_path)
    assert code == 1 and "4 columns, expected 9" in error


def test_missing_option_and_kind(tmp_path):
    assert post_command("osc", "--dir", tmp_path, "--edge-ns", 70)[0] == 2
    assert post("noise", "--dir", tmp_path)[0] == 2
