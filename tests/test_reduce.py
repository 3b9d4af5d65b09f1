# ============================================================================
# test_reduce.py  reduction of Magic's RC extraction
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def resistance(netlist):
    return {tuple(sorted((a, b))): ohm for a, b, ohm in netlist.resistors}


def capacitance(netlist):
    return {tuple(sorted((a, b))): farad for a, b, farad in netlist.capacitors}


# ---------------------------------------------------------------- ladder
def test_ladder_exact_at_dc():
    netlist, _ = reduce.reduce(reduce.read(CASES / "reduce_ladder.spice"), spread="all")
    found = resistance(netlist)
    assert found.keys() == {("a", "a__n2"), ("a__n2", "b"), ("a", "b")}
    assert found[("a", "a__n2")] == pytest.approx(30, rel=1e-12)
    assert found[("a__n2", "b")] == pytest.approx(30, rel=1e-12)
    assert found[("a", "b")] == pytest.approx(120, rel=1e-12)


def test_ladder_capacitance_moved_by_dc_weights():
    netlist, stats = reduce.reduce(reduce.read(CASES / "reduce_ladder.spice"), spread="all")
    found = capacitance(netlist)
    assert netlist.capacitance() == pytest.approx(3.5e-15, rel=1e-12)
    assert stats["farad_in"] == pytest.approx(3.5e-15, rel=1e-12)
    assert found[("a", "vss")] == pytest.approx(2e-15, rel=1e-12)
    assert found[("a__n2", "vss")] == pytest.approx(1e-15 / 3, rel=1e-12)
    assert found[("b", "vss")] == pytest.approx(2e-15 / 3, rel=1e-12)


# ---------------------------------------------------------------- floating metal
def test_floating_piece_goes_in_series():
    netlist, stats = reduce.reduce(reduce.read(CASES / "reduce_floating.spice"))
    assert capacitance(netlist) == {("a", "b"): pytest.approx(2e-15, rel=1e-9)}
    assert stats["farad_series"] == pytest.approx(3e-15, rel=1e-9)
    assert not netlist.resistors
    assert "f" not in netlist.nodes()


# ---------------------------------------------------------------- fingers
def test_fingers_on_one_bar_become_copies():
    netlist, stats = reduce.reduce(reduce.read(CASES / "reduce_fingers.spice"))
    assert stats["dummies"] == 1
    [(name, nodes, model, params)] = netlist.devices
    assert nodes == ["d__t0", "g", "s__t0", "vss"]
    assert params["m"] == "2"
    assert reduce.number(params["as"], name) == pytest.approx(0.795e-12)
    found = resistance(netlist)
    assert found[("d", "d__t0")] == pytest.approx(2.4)
    assert found[("s", "s__t0")] == pytest.approx(2.2)
    assert capacitance(netlist) == {("d", "s"): pytest.approx(5e-15)}


def test_no_finger_merge_keeps_every_device():
    netlist, _ = reduce.reduce(reduce.read(CASES / "reduce_fingers.spice"), finger=0)
    assert len(netlist.devices) == 2


# ---------------------------------------------------------------- malformed input
def test_malformed_line_fails():
    with pytest.raises(reduce.NetlistError, match=r"reduce_malformed.spice:3"):
        reduce.read(CASES / "reduce_malformed.spice")
    with pytest.raises(SystemExit, match="reduce: .*expected 'NAME a b value'"):
        reduce.main([str(CASES / "reduce_malformed.spice"), "/dev/null"])


@pytest.mark.parametrize("line", ["C1 a b 1x", "M1 a b a b nmos", "X1 a b cap_cmim w="],
                         ids=["value", "element", "parameter"])
def test_unreadable_element_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a b\n{line}\n.ends bad\n")
    with pytest.raises(reduce.NetlistError):
        reduce.read(path)
