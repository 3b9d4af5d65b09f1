# ============================================================================
# test_probes.py  probe lists taken from the extracted core
# ============================================================================

import pytest

from layout import probes

from synth import BANK_UNITS, DAC_DRAINS, core_netlist, unit_nodes


def test_bank_switches(tmp_path):
    netlist = core_netlist(tmp_path / "core.spice")
    found = probes.bank_switches(netlist)
    assert len(found) == 15
    assert ("xbank_xu0_0_a", "xbank_xu0_0_b__a_1_2t0", "xbank_g0") in found
    assert set(found) == {(*unit_nodes(bit, unit), f"xbank_g{bit}")
                          for bit, unit in BANK_UNITS}

    # the gate driver of bit 0 is no switch
    assert all(drain != "vss__label6xt3" for drain, _, _ in found)


def test_dac_drains(tmp_path):
    netlist = core_netlist(tmp_path / "core.spice")
    assert probes.dac_drains(netlist) == sorted(f"xdac_{drain}" for drain in DAC_DRAINS)


def test_script(tmp_path):
    script = probes.script(core_netlist(tmp_path / "core.spice"))
    lines = script.splitlines()
    assert lines[:2] == ["*ng_script", ".control"] and lines[-1] == ".endc"
    assert "v(xdut.xcore.xbank_g3)" in script
    assert "v(xdut.xcore.xdac_dtest) )" in script
    assert script.count("set ") == 2


def test_missing_unit(tmp_path):
    path = core_netlist(tmp_path / "core.spice")
    a, _ = unit_nodes(3, 7)
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not (line.startswith("X") and line.split()[1] == a
                             and "nmos" in line))
    path.write_text(text)
    with pytest.raises(probes.ProbeError, match="14 bank units"):
        probes.bank_switches(path)


def test_missing_drain(tmp_path):
    path = core_netlist(tmp_path / "core.spice")
    path.write_text(path.read_text().replace(" xdac_dq2 ", " xdac_dq2__a_9t0 "))
    with pytest.raises(probes.ProbeError, match="14 DAC drains"):
        probes.dac_drains(path)


def test_missing_netlist(tmp_path):
    with pytest.raises(probes.ProbeError, match="cannot read"):
        probes.bank_switches(tmp_path / "none.spice")
