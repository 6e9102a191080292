# Power-up figure tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
CASES = HERE / "cases"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402
import powerup  # noqa: E402
from measure import MeasureError  # noqa: E402

# The known case crosses 1.079 V at 0.8992 us on a 1.2 V ramp over 1 us
VDD_REACHED_US = 1.079 / 1.2

STARTUP_NAMES = powerup.STARTUP_DEVICES


def printed(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def ramp_waves(settle_us):
    """Supply over 1 us to 1.2 V, and each node rising linearly to its level at its own time."""
    t = np.linspace(0, 100e-6, 20001)
    waves = {"time": t, "v(supply)": np.interp(t, [0, 1e-6], [0, 1.2])}
    levels = {"nbias": 0.8, "nbuf": 0.5, "vbb": 0.9, "vgb1": 0.06, "vgb2": 0.36, "vgb3": 0.61}
    for node, level in levels.items():
        waves[f"v({node})"] = np.interp(t, [0, settle_us[node] * 1e-6], [0, level])
    for name in STARTUP_NAMES:
        waves[name] = np.zeros_like(t)
    return waves


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPTS / "powerup.py"), str(folder)],
                          capture_output=True, text=True)


def case_folder(tmp_path, waves_case, log_case="powerup_run.log"):
    if waves_case:
        shutil.copy(CASES / waves_case, tmp_path / "waves.txt")
    if log_case:
        shutil.copy(CASES / log_case, tmp_path / "run.log")
    return tmp_path


# Known answers

def test_supply_time_is_the_first_rising_crossing():
    t = np.linspace(0, 3e-6, 3001)
    supply = np.interp(t, [0, 1e-6, 2e-6, 2.5e-6], [0, 1.2, 1.0, 1.2])
    print("supply crosses 1.079 V rising at 0.899 us and again at 2.475 us")
    assert powerup.supply_time(t, supply) == pytest.approx(VDD_REACHED_US * 1e-6, rel=1e-4)


def test_supply_that_never_reaches_its_minimum_fails():
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="never reaches"):
        powerup.supply_time(t, np.interp(t, [0, 1e-6], [0, 1.05]))


def test_known_case_file(tmp_path):
    result = run_script(case_folder(tmp_path, "powerup_known.txt"))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["cpu_s"] == pytest.approx(3.642)
    assert found["t_vdd_min_us"] == pytest.approx(VDD_REACHED_US, rel=1e-3)
    assert found["t_settle_nbias_us"] == pytest.approx(9.8 - VDD_REACHED_US, rel=1e-3)
    assert found["t_settle_vbb_us"] == pytest.approx(24.5 - VDD_REACHED_US, rel=1e-3)
    for level in (1, 2, 3):
        assert found[f"t_settle_vgb{level}_us"] == pytest.approx(0.98 - VDD_REACHED_US, rel=1e-2)
    assert found["final_vgb1_v"] == pytest.approx(0.051, rel=1e-3)
    assert found["final_vgb3_v"] == pytest.approx(0.595, rel=1e-3)
    assert found["t_settle_us"] == pytest.approx(24.5 - VDD_REACHED_US, rel=1e-3)
    assert found["final_vbb_v"] == pytest.approx(0.9, rel=1e-6)
    assert found["startup_branch_ua"] == pytest.approx(0.501, rel=1e-6)


def test_overshoot_is_timed_from_its_last_exit(tmp_path):
    # nbuf first enters its band at 1.63 us on the rise, overshoots and returns at 3.8 us
    found = printed(run_script(case_folder(tmp_path, "powerup_known.txt")).stdout)
    assert found["t_settle_nbuf_us"] == pytest.approx(3.8 - VDD_REACHED_US, rel=1e-3)


def test_linear_settle_times():
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    t = waves["time"]
    final = powerup.final_value(t, waves["v(vbb)"], "v(vbb)")
    # A 2 % band on a linear rise is entered at 98 % of the rise time
    assert powerup.settle_time(t, waves["v(vbb)"], final, "v(vbb)") == pytest.approx(19.6e-6, rel=1e-3)


# Worst node

@pytest.mark.parametrize("slowest", ["nbias", "nbuf", "vbb", "vgb1", "vgb2", "vgb3"])
def test_worst_node_in_any_place(slowest, capsys):
    times = {"nbias": 5.0, "nbuf": 7.0, "vbb": 9.0, "vgb1": 11.0, "vgb2": 11.0, "vgb3": 11.0}
    times[slowest] = 40.0
    powerup.powerup(ramp_waves(times))
    found = printed(capsys.readouterr().out)
    reached = found["t_vdd_min_us"]
    assert found["t_settle_us"] == pytest.approx(0.98 * 40.0 - reached, rel=1e-3)
    assert found[f"t_settle_{slowest}_us"] == found["t_settle_us"]


def test_worst_node_whatever_the_column_order(capsys):
    waves = ramp_waves({"nbias": 30.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    reordered = {name: waves[name] for name in reversed(list(waves))}
    powerup.powerup(reordered)
    found = printed(capsys.readouterr().out)
    assert found["t_settle_us"] == pytest.approx(0.98 * 30.0 - found["t_vdd_min_us"], rel=1e-3)


# Nodes that never settle

def test_node_still_rising_at_the_end_fails(capsys):
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 300.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    with pytest.raises(MeasureError, match="v\\(vbb\\) still moves"):
        powerup.powerup(waves)
    found = printed(capsys.readouterr().out)
    assert "t_settle_us" not in found
    assert "t_settle_nbias_us" in found


def test_dead_node_fails():
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    waves["v(nbuf)"] = np.full_like(waves["time"], 0.02)
    with pytest.raises(MeasureError, match="nbuf.*never came up"):
        powerup.powerup(waves)


def test_ringing_node_fails():
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    t = waves["time"]
    waves["v(vgb2)"] = 0.36 + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(MeasureError, match="vgb2"):
        powerup.powerup(waves)


def test_unsettled_case_exits_non_zero(tmp_path):
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 300.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    names = list(waves)
    np.savetxt(tmp_path / "waves.txt", np.column_stack([waves[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    shutil.copy(CASES / "powerup_run.log", tmp_path / "run.log")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "vbb" in result.stderr
    assert "t_settle_us" not in printed(result.stdout)


# Missing and garbled input

def test_missing_waves_fail(tmp_path):
    result = run_script(case_folder(tmp_path, None))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_script(case_folder(tmp_path, "powerup_known.txt", log_case=None))
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_garbled_waves_fail(tmp_path):
    result = run_script(case_folder(tmp_path, "powerup_garbled.txt"))
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_missing_vector_fails():
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    del waves["v(nbias)"]
    with pytest.raises(MeasureError, match="nbias"):
        powerup.powerup(waves)
    waves = ramp_waves({"nbias": 10.0, "nbuf": 4.0, "vbb": 20.0, "vgb1": 6.0, "vgb2": 6.0, "vgb3": 6.0})
    del waves[STARTUP_NAMES[0]]
    with pytest.raises(MeasureError, match="xstart_load"):
        powerup.powerup(waves)


def test_loaded_case_has_every_vector():
    waves = measure.load_waves(CASES / "powerup_known.txt")
    assert {f"v({node})" for node in powerup.NODES} <= set(waves)


def test_lowest_gate_level_judged_at_its_own_dead_level():
    t = np.linspace(0, 100e-6, 2001)
    ramp = np.interp(t, [0, 5e-6], [0, 1.0])
    assert powerup.final_value(t, 0.04 * ramp, "v(vgb1)") == pytest.approx(0.04)
    with pytest.raises(MeasureError, match="vgb1"):
        powerup.final_value(t, 0.01 * ramp, "v(vgb1)")
    with pytest.raises(MeasureError, match="vgb2"):
        powerup.final_value(t, 0.04 * ramp, "v(vgb2)")
