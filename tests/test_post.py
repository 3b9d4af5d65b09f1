# ============================================================================
# test_post.py  command line figures and failures
# ============================================================================

import numpy as np
import pytest

from layout import probes
from meas import readout, timing

from synth import (BANK_UNITS, CORE_FILE, DAC_DRAINS, band_edges, bandpass,
                   clock, core_netlist, mixed, post, post_command, single_ended,
                   time_grid, unit_nodes, write_sweep, write_wave)

F_TUNE = np.linspace(1.0e9, 2.5e9, 601)
F_STAB = np.linspace(0.1e9, 10e9, 100)
CODES  = range(16)


def write_codes(directory, f, smm_of_code):
    for code in CODES:
        write_sweep(directory, f, single_ended(smm_of_code(code)),
                    stem=f"ac_c{code}_")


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
    (tmp_path / "ac_c7_d1.dat").unlink()
    code, figures, error = post_command("tune", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "ac_c7_d1.dat: cannot read" in error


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


def osc_record(directory, collector=("v(outn)", 1.55), switch=((3, 5), 1.5),
               dip=("dtest", 0.07), on_bit=None, sides=(1.0, 1.0), drop=None):
    """Test-mode record with fdiv settling as in test_timing, a tank swing
    of 300 mV a side early and 150 mV in the last 60 ns, one collector
    pulse, one bank unit whose drain peaks at switch[1] and one DAC drain
    that comes within dip[1] of vdd. The units of on_bit have their gate at
    1.2 V and both nodes swinging 0.6 V about ground. sides scales the swing
    of tp and tn. drop leaves one column out."""
    periods = [12e-9] * 6 + [10e-9, 9.6e-9, 9.45e-9, 9.42e-9] \
        + [9.39e-9, 9.41e-9] * 12
    edges, times, levels = clock(periods, start=2e-9)
    t = time_grid(edges[-1] + 5e-9, times)
    pulse = np.exp(-(((t - 20e-9) / 0.2e-9) ** 2))
    sine = np.sin(2 * np.pi * 1.7e9 * t)

    # tank and collectors
    amplitude = np.where(t < t[-1] - 60e-9, 0.3, 0.15)
    tank = {"v(fdiv)":    np.interp(t, times, levels),
            "v(xdut.tp)": 1.19 + sides[0] * amplitude * sine,
            "v(xdut.tn)": 1.19 - sides[1] * amplitude * sine,
            "v(outp)":    1.05 + 0.1 * sine,
            "v(outn)":    1.05 - 0.1 * sine}
    tank[collector[0]] = np.maximum(tank[collector[0]], collector[1] * pulse)

    # The bank and DAC files are each read on their own, so a short record
    # does for them.
    t_short = time_grid(40e-9, seed=2)
    pulse = np.exp(-(((t_short - 20e-9) / 0.2e-9) ** 2))
    sine = np.sin(2 * np.pi * 1.7e9 * t_short)

    # bank switches
    bank = {}
    for bit, unit in BANK_UNITS:
        peak = switch[1] - 1.2 if (bit, unit) == switch[0] else 0.1
        drain, source = 1.2 + peak * sine, 1.2 - 0.1 * sine
        if bit == on_bit:
            drain = source = 0.6 * sine
        a, b = unit_nodes(bit, unit)
        bank[f"v(xdut.xcore.{a})"] = drain
        bank[f"v(xdut.xcore.{b})"] = source
    for bit in range(4):
        bank[f"v(xdut.xcore.xbank_g{bit})"] = np.full_like(t_short, 1.2 * (bit == on_bit))

    # DAC copies
    dac = {"v(vdd)": np.full_like(t_short, 1.2)}
    for drain in DAC_DRAINS:
        dac[f"v(xdut.xcore.xdac_{drain})"] = 1.0 + (drain == dip[0]) * (0.2 - dip[1]) * pulse

    # columns in the order of the deck's probe lists
    netlist = core_netlist(directory / CORE_FILE)
    bank = {name: bank[name] for name in probes.bank_vectors(netlist)}
    dac = {name: dac[name] for name in ["v(vdd)"] + [probes.vector(net) for net
                                                    in probes.dac_drains(netlist)]}

    for name, time, columns in (("osc.dat", t, tank),
                                ("osc_bank.dat", t_short, bank),
                                ("osc_dac.dat", t_short, dac)):
        columns.pop(drop, None)
        write_wave(directory / name, time, columns)
    return edges


def test_osc(tmp_path):
    edges = osc_record(tmp_path)
    code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx((edges[9] - 70e-9) * 1e9,
                                                 abs=1e-3)
    assert figures["fdiv_mhz"] == pytest.approx(1e-6 / 9.4e-9, rel=1e-5)
    assert figures["tank_swing_mv"] == pytest.approx(150.0, abs=1.0)
    assert figures["tank_peak_mv"] == pytest.approx(300.0, abs=2.0)
    assert figures["collector_peak_v"] == pytest.approx(1.55, abs=2e-3)
    assert figures["switch_peak_v"] == pytest.approx(1.5, abs=2e-3)
    assert figures["stress_peak_v"] == pytest.approx(1.55, abs=2e-3)
    assert figures["dac_headroom_v"] == pytest.approx(0.07, abs=1e-4)
    assert "test_offset_pct" not in figures

    # 16 periods of 9.4 ns, sped up by the trapezoidal correction over the
    # last eight, which steps of 5 to 15 ps put near 0.1 %
    t = np.loadtxt(tmp_path / "osc.dat", skiprows=1)[:, 0]
    test = timing.trapezoidal_frequency(16 / 9.4e-9, t, edges[-9], edges[-1])
    assert 1 < test / (16 / 9.4e-9) < 1.002
    assert figures["test_ghz"] == pytest.approx(test / 1e9, rel=1e-6)

    # against f0 from the AC file, above and below
    for f0 in (1.7e9, 1.71e9):
        write_ac(tmp_path / "ac.dat", f0)
        code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                    "--vddd", 1.2, "--ac-file", "ac.dat")
        assert code == 0, error
        assert figures["f0_ghz"] == pytest.approx(f0 / 1e9, rel=1e-5)
        assert figures["test_offset_pct"] == pytest.approx(
            100 * (test - f0) / f0, abs=2e-3)
    (tmp_path / "ac.dat").write_text("frequency v(lp) v(lp)\n")
    code, _, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                          "--vddd", 1.2, "--ac-file", "ac.dat")
    assert code == 1 and "ac.dat: header" in error


def write_ac(path, f0):
    """Differential output of a Q 10 resonance at f0 on a 5 MHz grid."""
    f = np.arange(1.0e9, 2.6e9 + 1, 5e6)
    half = bandpass(f, f0, 10.0, 3.0) / 2
    columns = {"v(lp)": half, "v(ln)": -half}
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    data = [f]
    for value in columns.values():
        data += [value.real, value.imag]
    np.savetxt(path, np.column_stack(data), fmt="%.12e", header=header,
               comments="")


def test_osc_correction(tmp_path):
    edges = osc_record(tmp_path)
    t = np.loadtxt(tmp_path / "osc.dat", skiprows=1)[:, 0]
    test = timing.trapezoidal_frequency(16 / 9.4e-9, t, edges[-9], edges[-1])

    # corrected test frequency against f0, on either side, in every range
    for f0 in (1.7e9, 1.75e9):
        write_ac(tmp_path / "ac.dat", f0)
        for ccode in (0, 4, 5, 10, 11, 15):
            code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70, "--vddd", 1.2,
                                        "--ac-file", "ac.dat", "--ccode", ccode)
            assert code == 0, error
            assert figures["readout_error_pct"] == pytest.approx(
                100 * abs(readout.factor(ccode) * test - f0) / f0, abs=2e-3)
    code, _, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70, "--vddd", 1.2,
                          "--ccode", 8)
    assert code == 1 and "--ac-file" in error
    code, _, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70, "--vddd", 1.2,
                          "--ac-file", "ac.dat", "--ccode", 16)
    assert code == 1 and "outside" in error


def test_readout_factors_cover_every_code():
    for first, last, value in readout.FACTORS:
        assert readout.factor(first) == readout.factor(last) == value
    assert [readout.FACTORS[k + 1][0] - readout.FACTORS[k][1] for k in range(2)] == [1, 1]
    assert readout.FACTORS[0][0] == 0 and readout.FACTORS[-1][1] == 15
    for ccode in (-1, 16):
        with pytest.raises(readout.MeasError):
            readout.factor(ccode)


@pytest.mark.parametrize("collector, switch, dip, stress", [
    (("v(xdut.tn)", 1.7), ((0, 0), 1.55), ("dfix", 0.12), 1.7),
    (("v(outp)", 1.52), ((3, 7), 1.65), ("dq2", 0.03), 1.65)],
    ids=["collector worst", "switch worst"])
def test_osc_worst_of_each(tmp_path, collector, switch, dip, stress):
    osc_record(tmp_path, collector, switch, dip)
    code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 0, error
    assert figures["collector_peak_v"] == pytest.approx(collector[1], abs=2e-3)
    assert figures["switch_peak_v"] == pytest.approx(switch[1], abs=2e-3)
    assert figures["stress_peak_v"] == pytest.approx(stress, abs=2e-3)
    assert figures["dac_headroom_v"] == pytest.approx(dip[1], abs=1e-4)


@pytest.mark.parametrize("sides", [(1.2, 1.0), (1.0, 1.3)])
def test_osc_larger_side(tmp_path, sides):
    osc_record(tmp_path, sides=sides)
    code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 0, error
    assert figures["tank_swing_mv"] == pytest.approx(150 * max(sides), abs=1.0)
    assert figures["tank_peak_mv"] == pytest.approx(300 * max(sides), abs=2.0)


def test_osc_gate_to_drain(tmp_path):
    # An on gate at 1.2 V over nodes swinging down to -0.6 V puts 1.8 V from
    # gate to drain, more than any node reaches above the body.
    osc_record(tmp_path, on_bit=2)
    code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 0, error
    assert figures["switch_peak_v"] == pytest.approx(1.8, abs=2e-3)


@pytest.mark.parametrize("drop", [f"v(xdut.xcore.{unit_nodes(3, 7)[1]})",
                                  "v(xdut.xcore.xbank_g1)",
                                  "v(xdut.xcore.xdac_dt3)", "v(outn)"])
def test_osc_missing_node(tmp_path, drop):
    osc_record(tmp_path, drop=drop)
    code, figures, error = post("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                "--vddd", 1.2)
    assert code == 1 and not figures
    assert "header" in error


def test_osc_missing_file(tmp_path):
    osc_record(tmp_path)
    (tmp_path / "osc_dac.dat").unlink()
    code, figures, error = post_command("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70,
                                        "--vddd", 1.2)
    assert code == 1 and not figures
    assert "osc_dac.dat: cannot read" in error


def test_ring(tmp_path):
    t = time_grid(120e-9)
    edge, tau = 30e-9, 8e-9
    differential = 0.4 * np.where(t < edge, 1, np.exp(-(t - edge) / tau)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    common = 0.05 * np.sin(2 * np.pi * 0.3e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + common + differential / 2,
                                          "v(xdut.tn)": 0.9 + common - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 0, error
    assert figures["decay_db"] == pytest.approx(
        20 * np.log10(np.e) * 50e-9 / tau, abs=0.05)
    assert figures["held_mv"] == pytest.approx(400, rel=0.01)


def test_ring_release_file(tmp_path):
    # The deck echoes its release time in seconds; a file without a positive
    # number in front fails.
    t = time_grid(120e-9)
    differential = 0.4 * np.where(t < 30e-9, 1, np.exp(-(t - 30e-9) / 8e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    (tmp_path / "release.txt").write_text("3.000000e-08\n")
    given = post("ring", "--dir", tmp_path, "--release-ns", 30)
    echoed = post("ring", "--dir", tmp_path, "--release-file", "release.txt")
    assert echoed[0] == 0 and echoed[1] == given[1]

    for text in ("", "release\n", "-3e-08\n"):
        (tmp_path / "release.txt").write_text(text)
        code, figures, error = post_command("ring", "--dir", tmp_path,
                                            "--release-file", "release.txt")
        assert code == 1 and not figures
        assert "no release time" in error


@pytest.mark.parametrize("tail", [-21e-6, 21e-6])
def test_ring_into_slow_tail(tmp_path, tail):
    # The tank stops within 3 ns and then relaxes through a slow tail of
    # 21 uV that decays to under 1 uV, as with the RF input open at fast_hot.
    # Only the oscillation counts, which has gone, so the decay is over 60 dB.
    # Read with the tail left in, the same record gives 12 or 31 dB.
    t = time_grid(120e-9)
    edge = 30e-9
    after = np.clip(t - edge, 0, None)
    differential = 0.367 * np.where(t < edge, 1, np.exp(-after / 0.4e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t) + tail * (t > edge) * np.exp(-after / 15e-9)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 0, error
    assert figures["decay_db"] > 60
    assert figures["held_mv"] == pytest.approx(367, rel=0.01)


def test_ring_that_goes_on(tmp_path):
    # An oscillation that holds through the release, on a slow offset, has
    # no decay.
    t = time_grid(120e-9)
    differential = 0.3 * np.sin(2 * np.pi * 1.7e9 * t) \
        + 5e-3 * (t > 30e-9) * np.exp(-np.clip(t - 30e-9, 0, None) / 15e-9)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 0, error
    assert figures["decay_db"] == pytest.approx(0.0, abs=0.1)


def test_ring_without_oscillation(tmp_path):
    # A tank that never started decays from nothing, which is no ringdown.
    t = time_grid(120e-9)
    differential = 1e-3 * np.where(t < 30e-9, 1, np.exp(-(t - 30e-9) / 8e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 1 and not figures
    assert "no oscillation held" in error


@pytest.mark.parametrize("rate", [1 / 30e-9, -1 / 30e-9], ids=["growing", "falling"])
def test_ring_not_settled(tmp_path, rate):
    # A start still under way (or a burst dying away) before the edge is no
    # settled oscillation, even where it is large.
    t = time_grid(120e-9)
    edge = 30e-9
    envelope = 0.4 * np.exp(rate * (np.minimum(t, edge) - edge))
    differential = envelope * np.where(t < edge, 1, np.exp(-(t - edge) / 8e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post_command("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 1 and not figures
    assert "not settled before the edge" in error


def test_ring_spread_within_limit(tmp_path):
    # 3 % of ripple on the held envelope passes, and is printed.
    t = time_grid(120e-9)
    edge = 30e-9
    held = 0.4 * (1 + 0.03 * np.sin(2 * np.pi * 0.1e9 * t))
    differential = held * np.where(t < edge, 1, np.exp(-(t - edge) / 8e-9)) \
        * np.sin(2 * np.pi * 1.7e9 * t)
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": 0.9 + differential / 2,
                                          "v(xdut.tn)": 0.9 - differential / 2})
    code, figures, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 0, error
    assert figures["held_spread_pct"] == pytest.approx(3.0, abs=0.3)


# ---------------------------------------------------------------- recover
FTONE = 1.7e9


def recover_record(directory, stop=200e-9, tau=10e-9, end_gain=1.0,
                   burst=None):
    """Tone of 20 mV at FTONE, a 300 mV test oscillation at 1.75 GHz from
    30 ns to 100 ns that stops dead, and a gain that is halved until 100 ns
    and creeps back to end_gain with time constant tau. burst is the start
    of a 2 ns burst of 100 mV at 2.7 GHz, whose two beats against the tone
    leave the tone fit alone."""
    t = time_grid(stop)
    gain = np.where(t < 30e-9, 1.0,
                    end_gain - (end_gain - 0.5) * np.exp(-np.maximum(t - 100e-9, 0) / tau))
    test = 0.3 * ((t > 30e-9) & (t < 100e-9))
    out = 0.02 * gain * np.cos(2 * np.pi * FTONE * t) \
        + test * np.sin(2 * np.pi * 1.75e9 * t)
    if burst is not None:
        out = out + 0.1 * (np.abs(t - burst - 1e-9) < 1e-9) * np.sin(2 * np.pi * 2.7e9 * t)
    write_wave(directory / "recover.dat", t, {"v(lp)": 0.5 * out, "v(ln)": -0.5 * out})
    (directory / "freq.txt").write_text(f"{FTONE:.9e}\n")


def recover_post(directory):
    return post("recover", "--dir", directory, "--edge-ns", 30, "--release-ns", 100,
                "--freq-file", "freq.txt")


def test_recover(tmp_path):
    # The gain creeps from 6 dB low: within 1 dB after tau ln(0.5 / 0.109).
    recover_record(tmp_path)
    code, figures, error = recover_post(tmp_path)
    assert code == 0, error
    assert figures["recovery_ns"] == pytest.approx(10 * np.log(0.5 / (1 - 10 ** -0.05)),
                                                   abs=0.2)
    assert figures["gain_change_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["tone_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["held_mv"] > 250


def test_recover_gain_drift(tmp_path):
    # A record that ends 0.8 dB above the gain before test rose is too short.
    recover_record(tmp_path, end_gain=10 ** (0.8 / 20))
    code, figures, error = recover_post(tmp_path)
    assert code == 1 and not figures
    assert "+0.80 dB" in error and "not settled" in error


def test_recover_inside_final_fit(tmp_path):
    # A burst 20 ns after the edge lands inside the fit over the last 20 ns.
    recover_record(tmp_path, stop=130e-9, tau=1e-9, burst=120e-9)
    code, figures, error = recover_post(tmp_path)
    assert code == 1 and not figures
    assert "inside the final fit" in error


def test_recover_frequency_missing(tmp_path):
    recover_record(tmp_path)
    (tmp_path / "freq.txt").unlink()
    code, _, error = post_command("recover", "--dir", tmp_path, "--edge-ns", 30,
                                  "--release-ns", 100, "--freq-file", "freq.txt")
    assert code == 1 and "no frequency" in error


# ---------------------------------------------------------------- power
def test_power_headroom(tmp_path):
    t = time_grid(20e-9)
    columns = {"v(vdd)": np.full_like(t, 1.08)}
    for k, drain in enumerate(sorted(DAC_DRAINS)):
        columns[f"v(xdut.xcore.xdac_{drain})"] = np.full_like(t, 0.90 + 0.005 * k)
    write_wave(tmp_path / "power_dac.dat", t, columns)
    core_netlist(tmp_path / CORE_FILE)
    code, figures, error = post("power", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE)
    assert code == 0, error
    assert figures == pytest.approx({"dac_headroom_v": 1.08 - (0.90 + 0.005 * (len(DAC_DRAINS) - 1))})

    (tmp_path / "power_dac.dat").unlink()
    code, figures, error = post_command("power", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE)
    assert code == 1 and "power_dac.dat: cannot read" in error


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
    code, figures, error = post_command("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 1 and not figures
    assert "ring.dat: cannot read" in error


def test_transient_with_nan(tmp_path):
    t = time_grid(100e-9)
    tp = np.sin(2 * np.pi * 1.7e9 * t)
    tp[500] = np.nan
    write_wave(tmp_path / "ring.dat", t, {"v(xdut.tp)": tp, "v(xdut.tn)": -tp})
    code, _, error = post("ring", "--dir", tmp_path, "--release-ns", 30)
    assert code == 1 and "NaN" in error


def test_transient_header_mismatch(tmp_path):
    t = time_grid(100e-9)
    write_wave(tmp_path / "chain.dat", t, {"v(ln)": t, "v(lp)": t})
    code, _, error = post("chain", "--dir", tmp_path, "--freq", 1.7e9,
                          "--vsource", 0.01, "--skip-ns", 60)
    assert code == 1 and "header" in error


def test_garbled_sweep(tmp_path):
    write_sweep(tmp_path, F_TUNE, single_ended(mixed(F_TUNE, 1.0)))
    with open(tmp_path / "ac_d1.dat", "a") as file:
        file.write("2.6e9 0 0 0\n")
    code, _, error = post("gain", "--dir", tmp_path)
    assert code == 1 and "4 columns, expected 9" in error


def test_missing_option_and_kind(tmp_path):
    assert post_command("osc", "--dir", tmp_path, "--netlist", tmp_path / CORE_FILE, "--edge-ns", 70)[0] == 2
    assert post("noise", "--dir", tmp_path)[0] == 2
