# Wiring capacitance tests

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import wiring  # noqa: E402


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def run(capsys, name):
    assert wiring.main([str(CASES / name)]) == 0
    return printed(capsys)


def test_known_answer(capsys):
    found = run(capsys, "wiring_known.spice")
    for net in wiring.DRAINS:
        assert found[net + "_ff"] == pytest.approx(50.0, abs=1e-6)
    for net in wiring.GATES:
        assert found[net + "_ff"] == pytest.approx(40.0, abs=1e-6)
    assert found["d_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["g_spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_coupling_counts_on_both_nets():
    totals = wiring.read(CASES / "wiring_known.spice")
    assert totals["g_ip"] == pytest.approx(40e-15)
    assert totals["d_ip"] == pytest.approx(50e-15)


def test_devices_are_not_wiring():
    totals = wiring.read(CASES / "wiring_known.spice")
    assert "xcell_ip_drain_var" not in totals


def test_unequal_pair_either_order(capsys):
    first = run(capsys, "wiring_unequal.spice")
    second = run(capsys, "wiring_unequal_swapped.spice")
    assert first["d_ip_ff"] == pytest.approx(55.0) and first["d_in_ff"] == pytest.approx(45.0)
    assert second["d_ip_ff"] == pytest.approx(45.0) and second["d_in_ff"] == pytest.approx(55.0)
    assert first["g_qn_ff"] == pytest.approx(44.0) and second["g_qn_ff"] == pytest.approx(36.0)
    for found in (first, second):
        assert found["d_spread_pct"] == pytest.approx(20.0, abs=1e-6)
        assert found["g_spread_pct"] == pytest.approx(20.0, abs=1e-6)


def test_listed_nets_only(capsys):
    assert wiring.main([str(CASES / "wiring_known.spice"), "--nets", "d_ip", "g_ip"]) == 0
    found = printed(capsys)
    assert found == {"d_ip_ff": pytest.approx(50.0), "g_ip_ff": pytest.approx(40.0)}


@pytest.mark.parametrize("name, message", [
    ("wiring_missing_net.spice", "no wiring on d_qn"),
    ("wiring_garbled.spice", "not a capacitance"),
    ("wiring_no_caps.spice", "no capacitors"),
    ("absent.spice", "No such file"),
])
def test_bad_input_fails(capsys, name, message):
    assert wiring.main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err
