"""The benches' tuning gate replica must copy the core's tuning capacitor and gate resistor."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# replica instance -> core cell instance that it copies
PAIRS = {"xreplica_coupling_g": "xcg", "xreplica_resistor_g": "xrg", "xreplica_capacitor_g": "xvg",
         "xreplica_coupling_d": "xcd", "xreplica_resistor_d": "xrd", "xreplica_capacitor_d": "xvd"}


def sizes(text, name):
    """Model and size parameters of one instance line, comment dropped."""
    found = [line.split(";")[0].split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} instance lines")
    words = found[0]
    params = dict(re.fullmatch(r"(\w+)=(\S+)", word).groups() for word in words if "=" in word)
    model = [word for word in words if "=" not in word][-1]
    if not params:
        raise ValueError(f"{name}: no size parameters")
    return model, params


def mismatches(core, replica):
    return [name for name, copied in PAIRS.items() if sizes(replica, name) != sizes(core, copied)]


def test_replica_copies_the_core():
    core = (ROOT / "design/qvco_core.spice").read_text()
    replica = (ROOT / "benches/gate_replica.spice").read_text()
    assert mismatches(core, replica) == []


def test_replica_check_catches_a_changed_width():
    core = (ROOT / "design/qvco_core.spice").read_text()
    replica = (ROOT / "benches/gate_replica.spice").read_text()
    changed = re.sub(r"(xreplica_capacitor_d .*?) w=\S+", r"\1 w=18u", replica)
    assert mismatches(core, changed) == ["xreplica_capacitor_d"]


def test_replica_check_rejects_a_missing_device():
    core = (ROOT / "design/qvco_core.spice").read_text()
    replica = (ROOT / "benches/gate_replica.spice").read_text()
    missing = "\n".join(line for line in replica.splitlines() if not line.startswith("xreplica_resistor_g"))
    with pytest.raises(ValueError):
        mismatches(core, missing)
