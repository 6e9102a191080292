# Link asymmetry figure tests

import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import asymmetry  # noqa: E402
from asymmetry import AsymmetryError  # noqa: E402

CORE = HERE.parent / "design" / "qvco_core.spice"


# signoff values

def test_growth_known_answer():
    growth = asymmetry.read_growth(CASES / "asymmetry_values.csv", ["tt"])
    assert len(growth) == 6
    assert growth[("tt", 1, 0)] == 2.5
    assert growth[("tt", -1, 2)] == -2.0
    assert growth[("tt", -1, 4)] == 0.5


def test_growth_missing_run_fails():
    with pytest.raises(AsymmetryError, match="rotation=-1 vtune_step=4"):
        asymmetry.read_growth(CASES / "asymmetry_values_missing.csv", ["tt"])


def test_growth_missing_corner_fails():
    with pytest.raises(AsymmetryError, match="ff_cold"):
        asymmetry.read_growth(CASES / "asymmetry_values.csv", ["tt", "ff_cold"])


def test_growth_garbled_value_fails():
    with pytest.raises(AsymmetryError, match="not a number"):
        asymmetry.read_growth(CASES / "asymmetry_values_garbled.csv", ["tt"])


def test_growth_rows_that_disagree_fail():
    with pytest.raises(AsymmetryError, match="reads"):
        asymmetry.read_growth(CASES / "asymmetry_values_disagree.csv", ["tt"])


def test_growth_missing_file_fails():
    with pytest.raises(AsymmetryError, match="no such file"):
        asymmetry.read_growth(CASES / "no_such_values.csv", ["tt"])


def test_growth_other_table_fails():
    with pytest.raises(AsymmetryError, match="not a values.csv"):
        asymmetry.read_growth(CASES / "asymmetry_link.log", ["tt"])


def test_printed_known_answer():
    found = asymmetry.read_printed((CASES / "asymmetry_printed.txt").read_text(), ["tt"])
    assert found[("tt", 1, 0)]["seed_mv"] == 16.49
    assert found[("tt", -1, 2)]["seed_mv"] == 9.822
    assert found[("tt", -1, 4)]["growth_per_ns"] == -1.176


def test_printed_missing_run_fails():
    text = (CASES / "asymmetry_printed_missing.txt").read_text()
    with pytest.raises(AsymmetryError, match="rotation=1 vtune_step=4"):
        asymmetry.read_printed(text, ["tt"])


def test_printed_garbled_figure_fails():
    with pytest.raises(AsymmetryError, match="not a number"):
        asymmetry.read_printed((CASES / "asymmetry_printed_garbled.txt").read_text(), ["tt"])


# Share arithmetic

def test_differences_are_forward_minus_reverse():
    growth = asymmetry.read_growth(CASES / "asymmetry_values.csv", ["tt"])
    found = asymmetry.differences(growth, "tt")
    assert found[0] == (2.5, -1.5, 4.0)
    assert found[2] == (2.0, -2.0, 4.0)
    assert found[4] == (1.5, 0.5, 1.0)


def test_share_known_answer():
    assert asymmetry.share_removed(4.0, 1.0) == pytest.approx(0.75)
    assert asymmetry.share_removed(4.0, 4.0) == pytest.approx(0.0)
    assert asymmetry.share_removed(4.0, -1.0) == pytest.approx(1.25)
    assert asymmetry.share_removed(2.0, 3.0) == pytest.approx(-0.5)


def test_share_needs_a_forward_drawn_difference():
    with pytest.raises(AsymmetryError, match="does not favour"):
        asymmetry.share_removed(-1.0, 1.0)
    with pytest.raises(AsymmetryError, match="does not favour"):
        asymmetry.share_removed(0.0, 1.0)
    with pytest.raises(AsymmetryError, match="not finite"):
        asymmetry.share_removed(4.0, math.nan)


def test_largest_share_in_both_orders():
    assert asymmetry.largest_share({0: 0.2, 2: 0.9, 4: -0.3}) == (2, 0.9)
    assert asymmetry.largest_share({0: 0.9, 2: 0.2, 4: -0.3}) == (0, 0.9)
    assert asymmetry.largest_share({0: -0.3, 4: 0.1}) == (4, 0.1)
    assert asymmetry.largest_share({0: 0.1, 4: -0.3}) == (0, 0.1)
    with pytest.raises(AsymmetryError):
        asymmetry.largest_share({})


def test_summary_records_shares_and_gaps(capsys):
    growth = asymmetry.read_growth(CASES / "asymmetry_values.csv", ["tt"])
    printed = asymmetry.read_printed((CASES / "asymmetry_printed.txt").read_text(), ["tt"])
    halved = {key: value / 2 for key, value in growth.items()}
    results = {(variant, "tt"): (None, "crashed") for variant in asymmetry.VARIANTS}
    results[("drawn", "tt")] = ((growth, printed), None)
    results[("cmim", "tt")] = ((halved, printed), None)
    records, complete = asymmetry.summarize(results, ["tt"])
    assert not complete
    cmim = [row for row in records if row[0] == "cmim"]
    assert [row[6] for row in cmim] == ["50.0", "50.0", "50.0"]
    assert [row[5] for row in cmim] == ["2", "2", "0.5"]
    assert [row[7:9] for row in cmim][1] == ["14.73", "9.822"]
    assert [row[9] for row in records if row[0] == "no_resistor"] == ["not measured"] * 3
    assert "crashed" in capsys.readouterr().out


# Link figures

def test_link_known_answer():
    found = asymmetry.read_link(CASES / "asymmetry_link.log")
    assert found["link_series_ff"] == pytest.approx(262.203)
    assert found["link_series_ohm"] == pytest.approx(304.503)
    assert found["link_shunt_gate_ff"] == pytest.approx(202.890)
    assert found["bias_middle_v"] == pytest.approx(1.1974)


def test_link_missing_figure_fails():
    with pytest.raises(AsymmetryError, match="link_shunt_gate_ff"):
        asymmetry.read_link(CASES / "asymmetry_link_missing.log")


def test_link_garbled_figure_fails():
    with pytest.raises(AsymmetryError, match="not finite"):
        asymmetry.read_link(CASES / "asymmetry_link_garbled.log")
    with pytest.raises(AsymmetryError, match="no such file"):
        asymmetry.read_link(CASES / "no_such_link.log")


# cap_cmim sizing

def test_cmim_densities_from_the_model():
    text = (CASES / "asymmetry_cmim.lib").read_text()
    area, perimeter = asymmetry.cmim_densities(text, text)
    assert area == pytest.approx(1.5e-15)
    assert perimeter == pytest.approx(40e-18)
    assert asymmetry.cmim_densities(text, text, "cap_wcs")[0] == pytest.approx(1.65e-15)
    with pytest.raises(AsymmetryError, match="cap_bcs"):
        asymmetry.cmim_densities(text, text, "cap_bcs")
    with pytest.raises(AsymmetryError, match="cmim_core"):
        asymmetry.cmim_densities("* nothing here\n", text)


def test_cmim_side_known_answer():
    # 10 um square: 150 fF of area and 1.6 fF of perimeter
    assert asymmetry.cmim_capacitance(10, 1.5e-15, 40e-18) == pytest.approx(151.6e-15)
    assert asymmetry.cmim_side_um(151.6e-15, 1.5e-15, 40e-18) == pytest.approx(10.0)
    assert asymmetry.cmim_side_um(43e-15, 1.5e-15, 40e-18) == pytest.approx(5.3)
    side = asymmetry.cmim_side_um(262.2e-15, 1.5e-15, 40e-18)
    assert asymmetry.cmim_capacitance(side, 1.5e-15, 40e-18) == pytest.approx(262.2e-15, rel=1e-3)
    with pytest.raises(AsymmetryError):
        asymmetry.cmim_side_um(-1e-15, 1.5e-15, 40e-18)


def test_size_error_sign():
    assert asymmetry.size_error(101.0, 100.0) == pytest.approx(0.01)
    assert asymmetry.size_error(99.0, 100.0) == pytest.approx(-0.01)
    with pytest.raises(AsymmetryError):
        asymmetry.size_error(1.0, 0.0)


# Core variants

SIDES = {"series": 13.17, "shunt_drain": 9.01, "shunt_gate": 9.02}


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "xr"]


def test_drawn_variant_leaves_the_core_alone():
    text = CORE.read_text()
    assert asymmetry.variant_core(text, "drawn").splitlines() == text.splitlines()


def test_variants_swap_the_right_parts():
    text = CORE.read_text()
    no_resistor = asymmetry.variant_core(text, "no_resistor")
    assert "xrloss" not in instances(no_resistor) and "rshort" in instances(no_resistor)
    assert {"xca", "xcb"} <= set(instances(no_resistor))

    cmim = asymmetry.variant_core(text, "cmim", SIDES)
    assert "xca" not in instances(cmim) and "xcb" not in instances(cmim) and "xrloss" in instances(cmim)
    assert "xcpair drain_side gate cap_cmim w=13.170u l=13.170u" in cmim

    both = asymmetry.variant_core(text, "cmim_no_resistor", SIDES)
    assert "xrloss" not in instances(both) and "xcpair" in instances(both)

    pi = asymmetry.variant_core(text, "cmim_pi", SIDES)
    assert "xcdrain drain_side vdd cap_cmim w=9.010u" in pi
    assert "xcgate gate vdd cap_cmim w=9.020u" in pi

    # Cells keep their own devices
    for variant in (no_resistor, cmim, both, pi):
        assert instances(variant).count("xcg2") == 1 and instances(variant).count("xmp8") == 1


def test_variant_faults():
    text = CORE.read_text()
    with pytest.raises(AsymmetryError, match="needs the cap_cmim"):
        asymmetry.variant_core(text, "cmim")
    with pytest.raises(AsymmetryError, match="shunt_drain"):
        asymmetry.variant_core(text, "cmim_pi", {"series": 13.17})
    with pytest.raises(AsymmetryError, match="unknown variant"):
        asymmetry.variant_core(text, "lossless")
    with pytest.raises(AsymmetryError, match="2 lines of xca"):
        asymmetry.variant_core((CASES / "asymmetry_core_twice.spice").read_text(), "no_resistor")
    with pytest.raises(AsymmetryError, match="no single qvco_link"):
        asymmetry.variant_core("* empty\n", "drawn")
