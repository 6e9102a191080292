# Bench figure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import figures  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 2e-12


def figures_printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found


def outputs(t, frequency, lead_deg, amplitude=0.25):
    """Buffer outputs with I leading Q by lead_deg, around a 1 V common mode."""
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(t))))
    waves = {"time": t}
    for name in ("i0", "i1", "q0", "q1"):
        shift = 0.0 if name.startswith("i") else math.radians(lead_deg)
        swing = amplitude * np.sin(phase - shift)
        waves[f"v(out_{name}_p)"] = 1.0 + swing / 2
        waves[f"v(out_{name}_n)"] = 1.0 - swing / 2
    return waves


# Tuning staircase

def test_plateaus_found():
    t = np.arange(0, 9e-9, STEP)
    level = np.where(t < 3e-9, 0.1, np.where(t < 6e-9, 0.5, 0.9))
    found = figures.plateaus(t, level)
    assert [round(step[2], 3) for step in found] == [0.1, 0.5, 0.9]


def test_tune_lag_judged_by_frequency(capsys):
    t = np.arange(0, 9 * 3e-9, STEP)
    step = np.minimum((t // 3e-9).astype(int), 8)
    waves = outputs(t, 8.6e9 - 0.4e9 * step, 90)
    waves["v(vtune_drive)"] = 0.1 + 0.125 * step
    waves["v(xdut.tune)"] = waves["v(vtune_drive)"] - 0.02
    with pytest.raises(MeasureError, match="tune node"):
        figures.tune(waves)
    flat = outputs(t, 8.6e9 - 0.005e9 * step, 90)
    flat["v(vtune_drive)"] = waves["v(vtune_drive)"]
    flat["v(xdut.tune)"] = waves["v(xdut.tune)"]
    figures.tune(flat)
    assert figures_printed(capsys)["f_min_ghz"][0] == pytest.approx(8.56, abs=0.01)


def test_tune_reads_each_step(capsys):
    t = np.arange(0, 9 * 3e-9, STEP)
    step = np.minimum((t // 3e-9).astype(int), 8)
    levels = 0.1 + 0.125 * step
    frequency = 8.6e9 - 0.2e9 * step
    frequency[step == 4] = 7.5e9
    waves = outputs(t, frequency, 90)
    waves["v(vtune_drive)"] = levels
    waves["v(xdut.tune)"] = levels
    figures.tune(waves)
    found = figures_printed(capsys)
    assert found["f_max_ghz"][0] == pytest.approx(8.6, abs=0.01)
    assert found["f_min_ghz"][0] == pytest.approx(7.0, abs=0.01)
    assert found["slope_reversals"][0] == 2
    assert found["lead_deg"] == pytest.approx([90] * 4, abs=0.5)


def test_tune_rejects_lagging_tune_node():
    t = np.arange(0, 9 * 3e-9, STEP)
    step = np.minimum((t // 3e-9).astype(int), 8)
    waves = outputs(t, np.full_like(t, 8e9), 90)
    waves["v(vtune_drive)"] = 0.1 + 0.125 * step
    waves["v(xdut.tune)"] = waves["v(vtune_drive)"] - 0.04
    with pytest.raises(MeasureError, match="tune node"):
        figures.tune(waves)


# Phase sequence

def test_sequence_kick3_needs_reverse_start(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_KICK", "3")
    t = np.arange(0, 12e-9, STEP)
    lead = np.where(t < 3e-9, -90.0, 90.0)
    waves = outputs(t, np.full_like(t, 8e9), 0)
    for name in ("q0", "q1"):
        phase = 2 * np.pi * 8e9 * t - np.radians(lead)
        waves[f"v(out_{name}_p)"] = 1.0 + 0.125 * np.sin(phase)
        waves[f"v(out_{name}_n)"] = 1.0 - 0.125 * np.sin(phase)
    figures.sequence(waves)
    assert figures_printed(capsys)["lead_deg"] == pytest.approx([90, 90], abs=0.5)

    forward_all_along = outputs(t, np.full_like(t, 8e9), 90)
    with pytest.raises(MeasureError, match="kick 3"):
        figures.sequence(forward_all_along)


# Function bench without oscillation

def test_function_at_rest_prints_swing(capsys):
    t = np.arange(0, 8e-9, STEP)
    waves = outputs(t, np.full_like(t, 8e9), 90, amplitude=0.0)
    waves.update({
        "v(supply)": np.full_like(t, 1.2), "supply_current": np.full_like(t, 0.01),
        "core_current": np.full_like(t, 0.006), "v(vdd)": np.full_like(t, 1.2),
        "v(xdut.g_ip)": np.full_like(t, 0.6), "v(xdut.d_ip)": np.full_like(t, 0.6),
        "v(xdut.g_qn)": np.full_like(t, 0.6), "v(xdut.m1)": np.full_like(t, 1.2),
        "v(xdut.tune)": np.full_like(t, 0.6),
        "v(xdut.xcore.xcell_ip.gate_var)": np.full_like(t, 0.2),
        "v(xdut.xcore.xcell_ip.drain_var)": np.full_like(t, 0.2),
        "v(xdut.xcore.xcell_ip.tail_gate)": np.full_like(t, 0.7),
    })
    figures.function(waves)
    found = figures_printed(capsys)
    assert found["swing_mvpp"] == [0]
    assert found["power_mw"][0] == pytest.approx(12)
    assert found["oxide_peak_v"][0] == pytest.approx(0.7)
    assert "lead_deg" not in found


# Tuning capacitor C-V

def cv_log(tmp_path, shape):
    lines = []
    for gate in (-0.4, 0.2, 0.7):
        for level in np.arange(0, 1.35, 0.05):
            lines.append(f"cv {gate} {level:.2f} {shape(level):.5e}")
    path = tmp_path / "run.log"
    path.write_text("ngspice banner\n" + "\n".join(lines) + "\n")
    return path


def test_cv_monotonic(tmp_path, capsys):
    figures.cv(cv_log(tmp_path, lambda v: 80e-15 + 240e-15 / (1 + math.exp(-(v - 0.5) / 0.08))))
    assert figures_printed(capsys)["cv_backslide_pct"][0] == pytest.approx(0, abs=0.01)


def test_cv_u_shape(tmp_path, capsys):
    figures.cv(cv_log(tmp_path, lambda v: 80e-15 + 200e-15 * (v - 0.6) ** 2))
    assert figures_printed(capsys)["cv_backslide_pct"][0] > 40


def test_cv_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cv 0.2 0.1\n")
    with pytest.raises(MeasureError):
        figures.cv(path)
    path.write_text("no sweep here\n")
    with pytest.raises(MeasureError):
        figures.cv(path)
