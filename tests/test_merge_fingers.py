# Finger merge tests

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "merge"
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def merged(magic="magic.spice"):
    instances = merge_fingers.schematic_instances(CASES / "schematic.spice", "pair")
    header, fingers, others = merge_fingers.read_magic(CASES / magic)
    return {instance.name: share for instance, share in merge_fingers.merge(instances, fingers)}, others


def test_known_sums_per_copy():
    shares, _ = merged()
    print("slice of cell a:", shares["xcell_a_xmp1"])
    for name in ("xcell_a_xmp1", "xcell_a_xmp2"):
        assert shares[name]["ad"] == pytest.approx(0.4e-12)
        assert shares[name]["as"] == pytest.approx(0.45e-12)
        assert shares[name]["pd"] == pytest.approx(2.8e-6)
        assert shares[name]["ps"] == pytest.approx(2.4e-6)
    assert shares["xcell_b_xmp1"]["as"] == pytest.approx(0.6e-12)
    assert shares["xcell_a_xmn"]["ad"] == pytest.approx(0.4e-12 / 3)
    assert shares["xcell_a_xmn"]["as"] == pytest.approx(0.6e-12 / 3)
    assert shares["xcell_a_xmn"]["ps"] == pytest.approx(5.2e-6 / 3)


def test_reversed_finger_swaps_its_junctions():
    # X1 is written source first: unswapped, cell a's slices would read ad 0.45p and as 0.4p
    shares, _ = merged()
    assert shares["xcell_a_xmp1"]["ad"] < shares["xcell_a_xmp1"]["as"]


def test_zero_areas_take_the_floor():
    shares, _ = merged()
    print("tail of cell b:", shares["xcell_b_xmn"])
    assert shares["xcell_b_xmn"]["ad"] == merge_fingers.AREA_FLOOR
    assert shares["xcell_b_xmn"]["as"] == merge_fingers.AREA_FLOOR
    assert shares["xcell_b_xmn"]["pd"] == 0.0


def test_cards_and_copied_elements(tmp_path):
    output = tmp_path / "pair.spice"
    assert merge_fingers.main([str(CASES / "schematic.spice"), str(CASES / "magic.spice"), str(output),
                               "--top", "pair"]) == 0
    text = output.read_text()
    cards = [line for line in text.splitlines() if "sg13_lv" in line]
    assert len(cards) == 6
    assert ("Xcell_a_xmp1 a b vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 ad=4e-13 as=4.5e-13 pd=2.8e-06"
            " ps=2.4e-06 pre_layout=0") in cards
    assert "Xcell_b_xmn b bias vss vss sg13_lv_nmos w=1u l=0.13u m=3" in text
    for line in ("X14 bias a cap_cmim l=5u w=5u", "Cw0 a b 2.5e-15", "Rfloat0 net_1_2 0 1e15"):
        assert line in text
    assert text.splitlines()[2].startswith(".subckt pair vdd vss a b bias")
    assert text.rstrip().endswith(".ends")


def test_ng_view_keeps_totals(tmp_path):
    output = tmp_path / "pair_ng.spice"
    assert merge_fingers.main([str(CASES / "schematic.spice"), str(CASES / "magic.spice"), str(output),
                               "--top", "pair", "--view", "ng"]) == 0
    text = output.read_text()
    assert "Xcell_a_xmp1 a b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=8e-13 as=9e-13" in text
    assert " m=" not in text


@pytest.mark.parametrize("case, message", [
    ("magic_leftover.spice", "no instance takes"),
    ("magic_short.spice", "fingers against"),
    ("magic_garbled.spice", "garbled parameter"),
    ("magic_bad_number.spice", "not a number"),
    ("magic_unparsed.spice", "unparsed line"),
    ("missing.spice", "missing netlist"),
])
def test_bad_input_stops(case, message, tmp_path, capsys):
    output = tmp_path / "out.spice"
    status = merge_fingers.main([str(CASES / "schematic.spice"), str(CASES / case), str(output), "--top", "pair"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error
    assert not output.exists()


def test_core_schematic_instances():
    instances = merge_fingers.schematic_instances(ROOT / "design/qvco_core.spice", "qvco_core")
    print("core instances:", len(instances), "fingers:", sum(instance.ng for instance in instances))
    assert len(instances) == 116
    assert sum(instance.ng for instance in instances) == 776
    names = {instance.name: instance for instance in instances}
    tail = names["xcell_ip_xmn1"]
    assert (tail.drain, tail.gate, tail.source) == ("d_ip", "xcell_ip_tail_gate", "vss")
    assert names["xlink1_xca"].gate == "xlink1_drain_side"
