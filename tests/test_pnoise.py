# Phase-noise bench tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import pnoise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases"
F0 = 8e9


def report(name, value):
    print(f"{name} = {value:.6g}")


def tank_gain(q, transconductance_ohm=1.5, start=6e9, stop=10e9, points=801):
    """gm times a parallel RLC with the given Q, resonant at F0."""
    f = np.linspace(start, stop, points)
    inductance = 1e-9
    resistance = q * 2 * np.pi * F0 * inductance
    capacitance = 1 / ((2 * np.pi * F0) ** 2 * inductance)
    w = 2 * np.pi * f
    impedance = 1 / (1 / resistance + 1j * w * capacitance + 1 / (1j * w * inductance))
    return f, transconductance_ohm / resistance * impedance


# Loop gain and Q

def test_loop_q_known_tank():
    f, gain = tank_gain(12)
    crossing, q, magnitude = measure.loop_q(f, gain, 7.9e9)
    report("q_loaded", q)
    assert crossing == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(12, rel=0.05)
    assert magnitude == pytest.approx(1.5, rel=1e-3)


def test_loop_q_crossing_at_360():
    f, gain = tank_gain(12)
    delayed = gain * np.exp(-2j * np.pi * f / F0)
    crossing, q, _ = measure.loop_q(f, delayed, F0)
    assert crossing == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(12 + math.pi, rel=0.05)


def test_loop_q_rejects_garbled_sweeps():
    f, gain = tank_gain(12)
    broken = gain.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.loop_q(f, broken, F0)
    with pytest.raises(MeasureError, match="increase"):
        measure.loop_q(f[::-1], gain, F0)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.loop_q(f, np.full(len(f), 2 * np.exp(0.5j)), F0)
    scrambled = gain * np.exp(1j * np.random.default_rng(1).uniform(-np.pi, np.pi, len(f)))
    with pytest.raises(MeasureError, match="jumps"):
        measure.loop_q(f, scrambled, F0)


def injections(y):
    """tv and ti of a break between return node a and drive node b, admittances y[a|b][a|b]."""
    (yaa, yab), (yba, ybb) = y
    return -(yab + ybb) / (yaa + yba), -(yaa + yab) / (yba + ybb)


def test_double_injection_known_networks():
    rng = np.random.default_rng(2)
    for _ in range(5):
        y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        (yaa, yab), (yba, ybb) = y
        tv, ti = injections(y)
        expected = (yba - yab) / (yaa + ybb + 2 * yba)
        assert measure.double_injection_gain(tv, ti) == pytest.approx(expected)

    # A transconductor from b to a sees b's admittance as its load, and a passive path has no gain
    unilateral = np.array([[2e-3, -30e-3], [0, 1e-3]], dtype=complex)
    assert measure.double_injection_gain(*injections(unilateral)) == pytest.approx(30e-3 / 3e-3)
    passive = np.array([[2e-3, -1e-3], [-1e-3, 3e-3]], dtype=complex)
    assert abs(measure.double_injection_gain(*injections(passive))) < 1e-12
    with pytest.raises(MeasureError):
        measure.double_injection_gain([0.5, 0.5], [0.5])


def test_fm_density():
    density = 4 * measure.BOLTZMANN * measure.ROOM_KELVIN * 1e3
    assert measure.fm_density_dbc(-1.5e9, density, 1e6) == pytest.approx(measure.fm_noise_dbc(1.5e9, 1e3, 1e6))
    with pytest.raises(MeasureError):
        measure.fm_density_dbc(0, density, 1e6)
    with pytest.raises(MeasureError):
        measure.fm_density_dbc(1e9, -density, 1e6)


# Noise summaries

def test_noise_densities_case():
    total, devices = pnoise.noise_densities(CASES / "noise_small.txt", 1e6)
    assert total == pytest.approx(25e-18)
    assert devices == pytest.approx({"r1": 16e-18, "n.x1.nr1": 9e-18})
    between, _ = pnoise.noise_densities(CASES / "noise_small.txt", 1.005e6)
    assert between == pytest.approx(25e-18 * (1 + 0.98 ** 2) / 2)


def test_noise_densities_reject_bad_files(tmp_path):
    lines = (CASES / "noise_small.txt").read_text().splitlines()
    middle = lines.index(" 1\t1.000000000000000e+06")
    louder = lines.copy()
    louder[middle + 2] = "\t4.4e-09"
    cases = {"short": lines[:-3], "sum": louder,
             "plot": [line.replace("Spectral Density Curves", "Integrated") for line in lines]}
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(MeasureError):
            pnoise.noise_densities(path, 1e6)
    with pytest.raises(MeasureError, match="outside"):
        pnoise.noise_densities(CASES / "noise_small.txt", 2e6)


# Deck parts

def test_tank_parameters_and_numbers():
    tank = pnoise.tank_parameters()
    assert tank["q"] == 12 and 0 < tank["k"] < 1
    assert tank["l"] * (1 + tank["k"]) >= 1e-9
    assert pnoise.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(MeasureError):
        pnoise.spice_number("1.0x")


def test_open_core_cuts_every_cell():
    netlist = (HERE.parent / "design/qvco_core.spice").read_text()
    text = pnoise.open_core(netlist)
    devices = len(re.findall(r"^xm[pn]\w* drain ", netlist, flags=re.M))
    assert devices > 2
    assert text.count("drain_dev") == devices
    assert text.count(" qvco_open_cell\n") == 4
    with pytest.raises(MeasureError):
        pnoise.open_core(re.sub(r"^(xmn\w*) drain ", r"\1 other ", netlist, count=1, flags=re.M))


def test_top_level_has_no_includes_but_the_transformer():
    text = pnoise.top_level("qvco_open_core")
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith("design/transformer.spice")
    assert " qvco_open_core\n" in text


def test_settled_power_and_amplitude(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    phase = 2 * np.pi * F0 * t
    columns = {"time": t, "v(xdut.vgb)": np.full_like(t, 0.18), "v(xdut.tune)": np.full_like(t, 0.6)}
    for cell, shift in pnoise.PHASES.items():
        angle = phase + math.radians(shift)
        columns[f"v(xdut.d_{cell})"] = 0.6 + 0.3 * np.sin(angle)
        columns[f"v(xdut.g_{cell})"] = 0.6 - 0.2 * np.sin(angle)
        columns[f"device_{cell}"] = 2e-3 * np.sin(angle) + 1e-3
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    result = pnoise.settled(path)
    assert result["f0"] == pytest.approx(F0, rel=1e-4)
    assert result["amplitudes"] == pytest.approx([0.5] * 4, rel=0.01)
    assert result["rf_power"] == pytest.approx(4 * 0.3 * 2e-3 / 2, rel=0.01)
