# Bench figure tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
CASES = HERE / "cases"
sys.path.insert(0, str(SCRIPTS))

import figures  # noqa: E402
import measure  # noqa: E402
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


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


def vgb(t, offset_mv, after=0.5e-9, preset_mv=0.0):
    """vgb held preset_mv below 0.17 V at first, then offset_mv above it."""
    return 0.17 + np.where(t < after, -preset_mv * 1e-3, offset_mv * 1e-3)


def levels(gate, references=True):
    """The same gate trace on every level's replica, with each level's string reference."""
    columns = {name: gate for name in figures.GATES}
    if references:
        columns.update({name: np.full_like(gate, 0.17) for name in figures.REFERENCES})
    return columns


def test_preset_offset_taken_from_reference():
    t = np.arange(0, 8e-9, STEP)
    waves = {"time": t, **levels(vgb(t, 1.0, preset_mv=20.0))}
    assert figures.gate_offset_mv(waves, 4e-9, preset=True) == pytest.approx(1.0, abs=0.01)
    assert figures.gate_offset_mv(waves, 4e-9) == pytest.approx(21.0, abs=0.01)
    waves.update(levels(vgb(t, -3.0, preset_mv=-5.0), references=False))
    assert figures.gate_offset_mv(waves, 4e-9, preset=True) == pytest.approx(-3.0, abs=0.01)
    del waves["vgb_reference2"]
    with pytest.raises(MeasureError, match="vgb_reference2"):
        figures.gate_offset_mv(waves, 4e-9, preset=True)


def test_largest_level_offset_in_either_order():
    t = np.arange(0, 8e-9, STEP)
    for order in ((1.0, -4.0, 2.0), (2.0, -4.0, 1.0), (-4.0, 2.0, 1.0)):
        waves = {"time": t}
        for name, reference, offset in zip(figures.GATES, figures.REFERENCES, order):
            waves[name] = vgb(t, offset, preset_mv=20.0)
            waves[reference] = np.full_like(t, 0.17)
        assert figures.gate_offsets_mv(waves, 4e-9, preset=True) == pytest.approx(order, abs=0.01)
        assert figures.gate_offset_mv(waves, 4e-9, preset=True) == pytest.approx(-4.0, abs=0.01)
    del waves[figures.GATES[2]]
    with pytest.raises(MeasureError, match="replica_gate3"):
        figures.gate_offset_mv(waves, 4e-9, preset=True)


# Gate bias offset

def test_gate_error_sign_and_size():
    assert figures.gate_error_mhz(5.0, -2.0) == pytest.approx(10.0)
    assert figures.gate_error_mhz(-5.0, -2.0) == pytest.approx(-10.0)
    assert figures.gate_error_mhz(5.0, 2.0) == pytest.approx(-10.0)
    figures.check_gate_error(9.9)
    figures.check_gate_error(-9.9)
    with pytest.raises(MeasureError, match="MHz"):
        figures.check_gate_error(10.1)
    with pytest.raises(MeasureError, match="MHz"):
        figures.check_gate_error(-10.1)


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 6271\nTotal elapsed time (seconds) = 93.456 \n")
    assert figures.ngspice_seconds(log) == pytest.approx(93.456)
    log.write_text("No. of Data Rows : 6271\n")
    with pytest.raises(MeasureError, match="run time"):
        figures.ngspice_seconds(log)
    with pytest.raises(MeasureError, match="no such file"):
        figures.ngspice_seconds(tmp_path / "absent.log")


# Tuning, nine fixed-Vtune runs

LEVELS = 0.1 + 0.125 * np.arange(9)


def tune_runs(folder, frequencies, offsets_mv=None, stop=3e-9):
    """Nine runs at LEVELS, each with its own frequency and gate offset."""
    offsets_mv = np.zeros(9) if offsets_mv is None else offsets_mv
    t = np.arange(0, stop, STEP)
    for index, (level, frequency, offset) in enumerate(zip(LEVELS, frequencies, offsets_mv)):
        waves = outputs(t, np.full_like(t, frequency), 90)
        waves["v(vtune_drive)"] = np.full_like(t, level)
        waves.update(levels(vgb(t, offset, preset_mv=5.0 * index)))
        write_waves(folder / f"waves_{index}.txt", waves)
    (folder / "run.log").write_text("Total elapsed time (seconds) = 81.250 \n")
    return folder


def test_tune_reads_nine_runs(tmp_path, capsys):
    frequencies = 8.6e9 - 0.2e9 * np.arange(9)
    frequencies[4] = 7.5e9
    figures.tune(tune_runs(tmp_path, frequencies))
    found = figures_printed(capsys)
    assert found["f_max_ghz"][0] == pytest.approx(8.6, abs=0.005)
    assert found["f_min_ghz"][0] == pytest.approx(7.0, abs=0.005)
    assert found["slope_reversals"][0] == 2
    assert found["kvco_ghz_per_v"][0] == pytest.approx(-1.6, abs=0.01)
    assert found["kvco_peak_ghz_per_v"][0] == pytest.approx(-4.0, abs=0.01)
    assert found["kvco_peak_ratio"][0] == pytest.approx(2.5, abs=0.01)
    assert found["lead_deg"] == pytest.approx([90] * 4, abs=0.5)
    assert found["gate_offset_mv"] == [0]


def bent_tuning():
    """-0.5 GHz/V up to mid-tune, -2 GHz/V above it."""
    slopes = np.where(np.arange(8) < 4, -0.5e9, -2e9)
    return 8.6e9 + np.concatenate(([0], np.cumsum(slopes * 0.125)))


def test_tune_kvco_peak_ratio(tmp_path, capsys):
    # -0.5 GHz/V below mid-tune and -2 GHz/V above: mean 1.25 GHz/V, peak ratio 1.6
    figures.tune(tune_runs(tmp_path, bent_tuning()))
    found = figures_printed(capsys)
    assert found["kvco_ghz_per_v"][0] == pytest.approx(-1.25, abs=0.01)
    assert found["kvco_peak_ghz_per_v"][0] == pytest.approx(-2.0, abs=0.01)
    assert found["kvco_peak_ratio"][0] == pytest.approx(1.6, abs=0.01)

    # The same steps in the other order give the same ratio
    figures.tune(tune_runs(tmp_path, 2 * bent_tuning()[0] - bent_tuning()[::-1]))
    found = figures_printed(capsys)
    assert found["kvco_peak_ratio"][0] == pytest.approx(1.6, abs=0.01)

    # A flat curve has no ratio
    with pytest.raises(MeasureError, match="does not move"):
        figures.tune(tune_runs(tmp_path, np.full(9, 8e9)))


def test_tune_judges_offset_by_local_slope(tmp_path, capsys):
    offsets = np.zeros(9)
    offsets[0], offsets[8] = 10.0, 4.0
    figures.tune(tune_runs(tmp_path, bent_tuning(), offsets))
    found = figures_printed(capsys)
    assert found["gate_offset_mv"][0] == pytest.approx(10.0, abs=0.01)
    assert found["gate_error_mhz"][0] == pytest.approx(8.0, abs=0.1)


def test_tune_fails_large_gate_error(tmp_path, capsys):
    offsets = np.zeros(9)
    offsets[0], offsets[8] = 4.0, 10.0
    with pytest.raises(MeasureError, match="20.0 MHz"):
        figures.tune(tune_runs(tmp_path, bent_tuning(), offsets))
    assert figures_printed(capsys)["gate_error_mhz"][0] == pytest.approx(20.0, abs=0.1)

    offsets[0], offsets[8] = -24.0, -1.0
    with pytest.raises(MeasureError, match="-12.0 MHz"):
        figures.tune(tune_runs(tmp_path, bent_tuning(), offsets))


def test_tune_rejects_missing_run_and_uneven_levels(tmp_path):
    folder = tune_runs(tmp_path, np.full(9, 8e9))
    (folder / "waves_5.txt").unlink()
    with pytest.raises(MeasureError, match="waves_5.txt"):
        figures.tune(folder)

    tune_runs(tmp_path, np.full(9, 8e9))
    waves = measure.load_waves(folder / "waves_3.txt")
    waves["v(vtune_drive)"] = waves["v(vtune_drive)"] + 0.01
    write_waves(folder / "waves_3.txt", waves)
    with pytest.raises(MeasureError, match="equal steps"):
        figures.tune(folder)


def test_tune_main_exits_nonzero(tmp_path):
    offsets = np.zeros(9)
    offsets[8] = 10.0
    tune_runs(tmp_path, bent_tuning(), offsets)
    done = subprocess.run([sys.executable, str(SCRIPTS / "figures.py"), "tune", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cpu_s = 81.25" in done.stdout
    assert "gate_error_mhz = 20" in done.stdout
    assert "MHz" in done.stderr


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
    waves.update(levels(vgb(t, 0.0), references=False))
    figures.sequence(waves)
    assert figures_printed(capsys)["lead_deg"] == pytest.approx([90, 90], abs=0.5)

    forward_all_along = outputs(t, np.full_like(t, 8e9), 90)
    forward_all_along.update(levels(vgb(t, 0.0), references=False))
    with pytest.raises(MeasureError, match="kick 3"):
        figures.sequence(forward_all_along)


def test_sequence_gate_offset(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_KICK", "1")
    t = np.arange(0, 12e-9, STEP)
    waves = outputs(t, np.full_like(t, 8e9), 90)
    waves.update(levels(vgb(t, -2.0, after=9e-9), references=False))
    figures.sequence(waves)
    found = figures_printed(capsys)
    assert found["gate_offset_mv"][0] == pytest.approx(-2.0, abs=0.01)
    assert "f_ghz" not in found and "gate_error_mhz" not in found


def test_sequence_envelope_trend(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_KICK", "1")
    t = np.arange(0, 12e-9, STEP)
    growing = outputs(t, np.full_like(t, 8e9), 90)
    growing.update(levels(vgb(t, 0.0), references=False))

    # Scale the outputs from 1 at 10 ns to 1.5 at 12 ns
    scale = np.clip(1 + 0.25 * (t - 10e-9) / 1e-9, 1, None)
    for name in list(growing):
        if name.startswith("v(out_"):
            growing[name] = 1.0 + (growing[name] - 1.0) * scale
    figures.sequence(growing)
    trend = figures_printed(capsys)["envelope_trend_pct"][0]
    assert 30 < trend < 50

    # A shrinking envelope reads negative
    for name in list(growing):
        if name.startswith("v(out_"):
            growing[name] = 1.0 + (growing[name] - 1.0) / scale ** 2
    figures.sequence(growing)
    assert figures_printed(capsys)["envelope_trend_pct"][0] < -20

    with pytest.raises(MeasureError, match="too short"):
        figures.envelope_trend_pct(t, figures.differential(growing, "i0"), t[-1] - 1e-9)


# Function bench

def test_core_current_case():
    waves = measure.load_waves(CASES / "function_currents.txt")
    assert float(np.mean(figures.core_current(waves))) == pytest.approx(5.587e-3, abs=1e-9)


def test_core_current_rejects_missing_and_unknown_probe():
    waves = measure.load_waves(CASES / "function_currents.txt")
    missing = dict(waves)
    del missing["@n.xdut.xbuf_q1.xload_n.nr1[ibody]"]
    with pytest.raises(MeasureError, match="xbuf_q1.xload_n"):
        figures.core_current(missing)
    extra = dict(waves)
    extra["@n.xdut.xbias.xextra.nsg13_lv_pmos[ids]"] = waves["@iref[current]"]
    with pytest.raises(MeasureError, match="xextra"):
        figures.core_current(extra)


def function_waves(t, amplitude, offset_mv):
    waves = outputs(t, np.full_like(t, 8e9), 90, amplitude=amplitude)
    waves.update({"v(supply)": np.full_like(t, 1.2), "supply_current": np.full_like(t, 0.01),
                  "v(xdut.d_ip)": np.full_like(t, 0.6), **levels(vgb(t, offset_mv, preset_mv=30.0))})
    for name, _ in figures.BLOCK_CURRENTS:
        waves[name] = np.zeros_like(t)
    waves["@iref[current]"] = np.full_like(t, 1e-4)
    return waves


def test_function_at_rest_prints_swing(capsys):
    t = np.arange(0, 10e-9, STEP)
    figures.function(function_waves(t, 0.0, 0.0))
    found = figures_printed(capsys)
    assert found["swing_mvpp"] == [0]
    assert found["power_mw"][0] == pytest.approx(12)
    assert found["core_current_ma"][0] == pytest.approx(9.9)
    assert found["gate_error_mhz"][0] == pytest.approx(0, abs=1e-9)
    assert "lead_deg" not in found


def test_function_gate_offset(capsys):
    t = np.arange(0, 10e-9, STEP)
    figures.function(function_waves(t, 0.25, 2.0))
    found = figures_printed(capsys)
    assert found["f_ghz"][0] == pytest.approx(8.0, abs=0.005)
    assert found["gate_offset_mv"][0] == pytest.approx(2.0, abs=0.01)
    assert found["gate_error_mhz"][0] == pytest.approx(2.0 * figures.KVCO_BOUND_GHZ_PER_V, abs=0.01)

    with pytest.raises(MeasureError, match="-12.0 MHz"):
        figures.function(function_waves(t, 0.25, -12.0 / figures.KVCO_BOUND_GHZ_PER_V))
    found = figures_printed(capsys)
    assert found["swing_mvpp"][0] == pytest.approx(500, abs=1)


# Oxide and junction stress

def oxide_waves(t, capacitor=0.2, middle=1.2):
    waves = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(xdut.tune)": np.full_like(t, 0.6)}
    for cell in figures.CELLS:
        for net, level in (("g", 0.6), ("d", 0.6)):
            waves[f"v(xdut.{net}_{cell})"] = np.full_like(t, level)
        waves[f"v(xdut.xcore.xcell_{cell}.tail_gate)"] = np.full_like(t, 0.7)
        for net in ("gate_var", "drain_var"):
            for level in figures.LEVELS:
                waves[f"v(xdut.xcore.xcell_{cell}.{net}{level})"] = np.full_like(t, capacitor)
    for link in figures.LINKS:
        waves[f"v(xdut.m{link})"] = np.full_like(t, middle)
        waves[f"v(xdut.xcore.xlink{link}.drain_side)"] = np.full_like(t, 0.6)
    return waves


def test_oxide_reads_every_cell_and_link(capsys):
    t = np.arange(0, 8e-9, STEP)
    figures.oxide(oxide_waves(t))
    found = figures_printed(capsys)
    assert found["oxide_peak_v"][0] == pytest.approx(1.0)
    assert found["oxide_tuning_v"][0] == pytest.approx(1.0)
    assert found["link_forward_v"][0] == pytest.approx(0.0, abs=1e-9)

    # One gate swinging low in one cell sets the peak through its well
    waves = oxide_waves(t)
    waves["v(xdut.xcore.xcell_qn.drain_var1)"] = 0.2 - 0.3 * np.sin(2 * np.pi * 8e9 * t)
    waves["v(xdut.m3)"] = 1.2 + 0.25 * np.sin(2 * np.pi * 8e9 * t)
    figures.oxide(waves)
    found = figures_printed(capsys)
    assert found["oxide_peak_v"][0] == pytest.approx(1.3, abs=0.01)
    assert found["oxide_level1_v"][0] == pytest.approx(1.3, abs=0.01)
    assert found["oxide_level3_v"][0] == pytest.approx(1.0, abs=0.01)
    assert found["link_forward_v"][0] == pytest.approx(0.25, abs=0.01)

    # The top level's slice swinging further is read on its own
    waves["v(xdut.xcore.xcell_ip.gate_var3)"] = 0.2 - 0.4 * np.sin(2 * np.pi * 8e9 * t)
    figures.oxide(waves)
    found = figures_printed(capsys)
    assert found["oxide_level3_v"][0] == pytest.approx(1.4, abs=0.01)
    assert found["oxide_level1_v"][0] == pytest.approx(1.3, abs=0.01)
    assert found["oxide_peak_v"][0] == pytest.approx(1.4, abs=0.01)

    # Wells below the gate count too, and a middle below vdd is no forward bias
    waves = oxide_waves(t, capacitor=-0.5, middle=1.0)
    figures.oxide(waves)
    found = figures_printed(capsys)
    assert found["oxide_peak_v"][0] == pytest.approx(1.7)
    assert found["link_forward_v"][0] == pytest.approx(-0.2)

    del waves["v(xdut.xcore.xcell_in.drain_var2)"]
    with pytest.raises(MeasureError, match="xcell_in.drain_var2"):
        figures.oxide(waves)


# Supply pushing

def pushing_runs(folder, supplies, frequencies, offsets_mv=(0.0, 0.0), first_shift_hz=None):
    """Preset runs and first runs; a first run 25 mV higher on the gates reads first_shift_hz higher."""
    t = np.arange(0, 10e-9, STEP)
    for index, (supply, frequency, offset) in enumerate(zip(supplies, frequencies, offsets_mv)):
        waves = outputs(t, np.full_like(t, frequency), 90)
        del waves["v(out_i1_p)"], waves["v(out_i1_n)"], waves["v(out_q1_p)"], waves["v(out_q1_n)"]
        waves.update({"v(vdd)": np.full_like(t, supply), **levels(vgb(t, offset, preset_mv=20.0))})
        write_waves(folder / f"waves_{index}.txt", waves)
        shift = 0.0 if first_shift_hz is None else first_shift_hz
        first = outputs(t, np.full_like(t, frequency + shift), 90)
        first = {name: first[name] for name in ("time", "v(out_i0_p)", "v(out_i0_n)")}
        first.update(levels(vgb(t, offset + (25.0 if first_shift_hz else 20.0)), references=False))
        write_waves(folder / f"first_{index}.txt", first)


def test_pushing_known_slope(tmp_path, capsys):
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9))
    figures.pushing(tmp_path)
    found = figures_printed(capsys)
    assert found["pushing_mhz_per_v"][0] == pytest.approx(500, rel=0.01)
    assert found["pushing_signed_mhz_per_v"][0] == pytest.approx(500, rel=0.01)

    # A falling frequency prints a negative slope but a positive magnitude
    pushing_runs(tmp_path, (1.17, 1.23), (8.03e9, 8.00e9))
    figures.pushing(tmp_path)
    found = figures_printed(capsys)
    assert found["pushing_signed_mhz_per_v"][0] == pytest.approx(-500, rel=0.01)
    assert found["pushing_mhz_per_v"][0] == pytest.approx(500, rel=0.01)


def test_pushing_rejects_swapped_supplies_and_gate_error(tmp_path, capsys):
    pushing_runs(tmp_path, (1.23, 1.17), (8.00e9, 8.03e9))
    with pytest.raises(MeasureError, match="upward"):
        figures.pushing(tmp_path)

    # 2 mV between the runs explains 150 MHz/V at the bound, more than a tenth of 500 MHz/V
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9), offsets_mv=(1.0, 3.0))
    with pytest.raises(MeasureError, match="gate offsets"):
        figures.pushing(tmp_path)
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9), offsets_mv=(3.0, 1.0))
    with pytest.raises(MeasureError, match="gate offsets"):
        figures.pushing(tmp_path)

    # At the 1 GHz/V that the first runs show, 2 mV explains 33 MHz/V, which passes
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9), offsets_mv=(3.0, 1.0), first_shift_hz=25e6)
    figures.pushing(tmp_path)
    found = figures_printed(capsys)
    assert found["gate_sensitivity_ghz_per_v"][-1] == pytest.approx(1.0, rel=0.02)
    assert found["pushing_gate_error_mhz_per_v"][-1] == pytest.approx(33.3, rel=0.02)


def test_pushing_missing_and_garbled_run(tmp_path):
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9))
    (tmp_path / "first_0.txt").unlink()
    with pytest.raises(MeasureError, match="first_0"):
        figures.pushing(tmp_path)
    pushing_runs(tmp_path, (1.17, 1.23), (8.00e9, 8.03e9))
    (tmp_path / "waves_1.txt").unlink()
    with pytest.raises(MeasureError, match="waves_1"):
        figures.pushing(tmp_path)
    (tmp_path / "waves_1.txt").write_text("time v(vdd)\n0 1.2\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        figures.pushing(tmp_path)


# Settled frequency

def test_settle_compares_windows(capsys):
    t = np.arange(0, 20e-9, STEP)
    frequency = np.where(t < 12e-9, 8.0e9, 8.05e9)
    waves = outputs(t, frequency, 90)
    waves.update(levels(0.17 + np.where(t < 1e-9, -0.01, np.where(t < 12e-9, 0.02, 0.002))))
    figures.settle(waves)
    found = figures_printed(capsys)
    assert found["f_bench_ghz"][0] == pytest.approx(8.0, abs=0.001)
    assert found["f_end_ghz"][0] == pytest.approx(8.05, abs=0.001)
    assert found["f_shift_mhz"][0] == pytest.approx(50, abs=1)
    assert found["gate_offset_bench_mv"][0] == pytest.approx(20, abs=0.01)
    assert found["gate_offset_end_mv"][0] == pytest.approx(2, abs=0.01)

    with pytest.raises(MeasureError, match="too short"):
        figures.settle({name: value[t < 10e-9] for name, value in waves.items()})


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


def test_gate_sensitivity_from_two_runs():
    t = np.arange(0, 10e-9, STEP)
    first = outputs(t, np.full_like(t, 8.1e9), 90)
    first.update(levels(vgb(t, 25.0), references=False))
    preset = outputs(t, np.full_like(t, 8.02e9), 90)
    preset.update({**levels(vgb(t, 0.0, preset_mv=25.0))})
    assert figures.gate_sensitivity(first, preset, 6e-9) == pytest.approx(3.2, rel=0.01)

    # A slope of the wrong sign, a move too small to tell and a stopped run give none
    swapped_first = dict(preset, **levels(vgb(t, 25.0), references=False))
    swapped_preset = dict(first, **{**levels(vgb(t, 0.0, preset_mv=25.0))})
    assert figures.gate_sensitivity(swapped_first, swapped_preset, 6e-9) is None
    first.update(levels(vgb(t, 2.0), references=False))
    assert figures.gate_sensitivity(first, preset, 6e-9) is None
    stopped = dict(first, **{f"v(out_i0_{side})": np.full_like(t, 1.0) for side in "pn"})
    assert figures.gate_sensitivity(stopped, preset, 6e-9) is None
