# Measurement library tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases"
F0 = 8e9
STEP = 1e-12


def report(name, value):
    print(f"{name} = {value:.6g}")


def sine(frequency=F0, phase_deg=0.0, amplitude=0.3, offset=0.0, stop=5e-9):
    t = np.arange(0, stop, STEP)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + math.radians(phase_deg))


# Phase sequence

@pytest.mark.parametrize("lead", [90, 45, -90, 30, -30, 170])
def test_lead_known(lead):
    t, i = sine()
    _, q = sine(phase_deg=-lead)
    measured = measure.lead_deg(t, i, q, start=1e-9)
    report("lead_deg", measured)
    assert measured == pytest.approx(lead, abs=0.1)
    assert measure.lead_deg(t, q, i, start=1e-9) == pytest.approx(-lead, abs=0.1)


def test_lead_swapped_pair():
    t, i = sine()
    _, q = sine(phase_deg=-90)
    assert measure.lead_deg(t, i, -q) == pytest.approx(-90, abs=0.1)


def test_lead_rejects_bad_pairs():
    t, i = sine()
    _, q = sine(frequency=1.02 * F0)
    with pytest.raises(MeasureError, match="differ"):
        measure.lead_deg(t, i, q)
    _, half = sine(frequency=F0 / 2)
    with pytest.raises(MeasureError):
        measure.lead_deg(t, i, half)
    with pytest.raises(MeasureError, match="cycles"):
        measure.lead_deg(t, i, np.zeros_like(t))


@pytest.mark.parametrize("lead", [90, 80, -90, 30, 170])
def test_fundamental_lead_known(lead):
    t, i = sine()
    _, q = sine(phase_deg=-lead)
    measured = measure.fundamental_lead_deg(t, i, q, start=1e-9)
    report("lead_fundamental_deg", measured)
    assert measured == pytest.approx(lead, abs=0.1)
    assert measure.fundamental_lead_deg(t, q, i, start=1e-9) == pytest.approx(-lead, abs=0.1)


def test_fundamental_lead_ignores_offset_and_harmonic():
    # An offset of a third of the amplitude moves Q's rising crossing by about 19 deg
    t, i = sine()
    _, q = sine(phase_deg=-90, offset=0.1)
    _, third = sine(frequency=3 * F0, phase_deg=40, amplitude=0.05)
    crossing = measure.lead_deg(t, i, q, start=1e-9)
    fundamental = measure.fundamental_lead_deg(t, i, q + third, start=1e-9)
    report("lead_deg", crossing)
    report("lead_fundamental_deg", fundamental)
    assert abs(crossing - 90) > 10
    assert fundamental == pytest.approx(90, abs=0.1)


def test_fundamental_lead_rejects_bad_input():
    t, i = sine()
    with pytest.raises(MeasureError, match="fundamental"):
        measure.fundamental_lead_deg(t, i, np.zeros_like(t))
    with pytest.raises(MeasureError, match="cycles"):
        measure.fundamental_lead_deg(t, np.zeros_like(t), i)


# Frequency and swing

@pytest.mark.parametrize("frequency", [8.1234e9, 4e9])
def test_frequency(frequency):
    t, v = sine(frequency=frequency, offset=0.05)
    measured = measure.frequency(t, v, start=0.5e-9)
    report("f_hz", measured)
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_frequency_rejects_glitch_and_short_trace():
    t, v = sine()
    glitch = v.copy()
    glitch[(t > 2.05e-9) & (t < 2.06e-9)] = -0.1
    with pytest.raises(MeasureError, match="irregular"):
        measure.frequency(t, glitch)
    with pytest.raises(MeasureError, match="cycles"):
        measure.frequency(t, v, start=4.8e-9)


def test_crossings_interpolate():
    t, v = sine(phase_deg=-30)
    edges = measure.crossings(t, v, start=1e-9)
    assert edges[0] == pytest.approx((8 + 30 / 360) / F0, abs=1e-15)


def test_peak_to_peak():
    t, v = sine(amplitude=0.3, offset=0.6)
    measured = measure.peak_to_peak(t, v - 0.6, start=1e-9)
    report("swing_vpp", measured)
    assert measured == pytest.approx(0.6, rel=0.005)
    uneven = np.cumsum(np.random.default_rng(1).uniform(5e-12, 15e-12, 500))
    rough = 0.3 * np.sin(2 * np.pi * F0 * uneven + 0.3)
    assert measure.peak_to_peak(uneven, rough) == pytest.approx(0.6, rel=0.005)


def test_offset_from_start_known():
    uneven = np.concatenate(([0], np.cumsum(np.random.default_rng(2).uniform(1e-12, 9e-12, 1000))))
    ramp = 0.17 + 2.0e6 * uneven
    measured = measure.offset_from_start(uneven, ramp, 2e-9, 4e-9)
    report("offset_v", measured)
    assert measured == pytest.approx(6e-3, rel=1e-6)
    step = np.where(uneven < 1e-9, 0.17, 0.19)
    assert measure.offset_from_start(uneven, step, 2e-9) == pytest.approx(0.02, rel=1e-9)
    assert measure.offset_from_start(uneven, 0.36 - step, 2e-9) == pytest.approx(-0.02, rel=1e-9)


def test_offset_from_start_rejects_bad_input():
    t, v = sine()
    with pytest.raises(MeasureError, match="operating point"):
        measure.offset_from_start(t[10:], v[10:], 2e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.offset_from_start(t, v, 4e-9, 6e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.offset_from_start(t, v, 3e-9, 2e-9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.offset_from_start(t, broken, 1e-9)


def test_quad_error_and_mismatch():
    assert measure.quad_error_deg([88, 95]) == pytest.approx(5)
    assert measure.quad_error_deg([95, 88]) == pytest.approx(5)
    assert measure.amplitude_mismatch_db(1.0, 0.9) == pytest.approx(0.915, abs=1e-3)
    assert measure.amplitude_mismatch_db(0.9, 1.0) == pytest.approx(0.915, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.quad_error_deg([])
    with pytest.raises(MeasureError):
        measure.amplitude_mismatch_db(1.0, 0.0)


# Start-up

def growing(shape, tau, stop):
    t = np.arange(0, stop, STEP)
    return t, 0.3 * shape(t / tau) * np.sin(2 * np.pi * F0 * t)


@pytest.mark.parametrize("shape, ninety", [
    (lambda x: 1 - np.exp(-x), math.log(10)),
    (np.tanh, math.atanh(0.9)),
])
def test_t90_known(shape, ninety):
    tau = 2e-9
    t, v = growing(shape, tau, 8 * tau)
    measured = measure.t90(t, v)
    report("t90_ns", measured * 1e9)
    assert measured == pytest.approx(ninety * tau, rel=0.02)


def test_t90_rejects_growing_and_flat():
    t, v = growing(lambda x: 1 - np.exp(-x), 5e-9, 10e-9)
    with pytest.raises(MeasureError, match="still changes"):
        measure.t90(t, v)
    with pytest.raises(MeasureError, match="oscillate"):
        measure.t90(t, np.zeros_like(t))


# Phase noise

def test_noise_figures():
    assert measure.leeson_dbc(8e9, 12, 2, 0.2e-3, 1e6) == pytest.approx(-110.36, abs=0.1)
    assert measure.fm_noise_dbc(1.5e9, 1e3, 1e6) == pytest.approx(-107.29, abs=0.1)
    assert measure.combine_dbc(-110, -110) == pytest.approx(-110 + 3.0103, abs=1e-3)
    assert measure.combine_dbc([-110, -110]) == pytest.approx(-106.99, abs=0.01)
    with pytest.raises(MeasureError):
        measure.leeson_dbc(8e9, 0, 2, 0.2e-3, 1e6)
    with pytest.raises(MeasureError):
        measure.combine_dbc()


# Tank

def tank(resistance, start=6e9, stop=10e9, points=2001):
    inductance = 1e-9
    capacitance = 1 / ((2 * np.pi * F0) ** 2 * inductance)
    f = np.linspace(start, stop, points)
    w = 2 * np.pi * f
    return f, 1 / (1 / resistance + 1j * w * capacitance + 1 / (1j * w * inductance))


@pytest.mark.parametrize("resistance", [600, 12 * 2 * np.pi * F0 * 1e-9, 150])
def test_loaded_q(resistance):
    expected = resistance / (2 * np.pi * F0 * 1e-9)
    f0, q = measure.loaded_q(*tank(resistance))
    report("q_loaded", q)
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(expected, rel=0.05)


def test_loaded_q_rejects_bad_sweeps():
    with pytest.raises(MeasureError, match="negative conductance"):
        measure.loaded_q(*tank(-600))
    with pytest.raises(MeasureError, match="edge"):
        measure.loaded_q(*tank(600, start=8.5e9))
    with pytest.raises(MeasureError, match="outside"):
        measure.loaded_q(*tank(600, start=7.9e9, stop=8.1e9))


# Tuning staircase

def test_slope_reversals():
    steps = [7.7, 7.9, 8.0, 8.1, 8.3]
    bumped = [7.7, 7.9, 7.85, 8.1, 8.3]
    assert measure.slope_reversals(steps) == 0
    assert measure.slope_reversals(steps[::-1]) == 0
    assert measure.slope_reversals([7.7, 7.7, 7.9, 8.0]) == 0
    assert measure.slope_reversals(bumped) == 2
    assert measure.slope_reversals(bumped[::-1]) == 2
    with pytest.raises(MeasureError):
        measure.slope_reversals([7.7, 7.9])


# Reading wrdata files

def test_load_tran_case():
    waves = measure.load_waves(CASES / "tran_small.txt")
    assert list(waves) == ["time", "v(out_i0_p)", "v(out_i0_n)"]
    assert len(waves["time"]) == 35
    assert np.max(waves["v(out_i0_p)"]) == pytest.approx(0.75, abs=1e-3)


def test_load_ac_case():
    waves = measure.load_waves(CASES / "ac_tank.txt")
    assert np.iscomplexobj(waves["v(tank)"])
    f0, q = measure.loaded_q(waves["frequency"], waves["v(tank)"])
    report("q_loaded", q)
    assert q == pytest.approx(600 / (2 * np.pi * F0 * 1e-9), rel=0.05)


def test_load_upper_case_names(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text("TIME V(OUT_Q0_P)\n0 0.1\n1e-12 0.2\n")
    assert list(measure.load_waves(path)) == ["time", "v(out_q0_p)"]


def garble(lines):
    lines[5] = lines[5].replace("e-01", "e-O1", 1)


def truncate(lines):
    lines[5] = " ".join(lines[5].split()[:2])


def drop_header(lines):
    del lines[0]


def add_nan(lines):
    lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)


def repeat_time(lines):
    lines[6] = lines[5]


def empty(lines):
    lines.clear()


@pytest.mark.parametrize("damage", [garble, truncate, drop_header, add_nan, repeat_time, empty])
def test_load_rejects_damaged_file(tmp_path, damage):
    lines = (CASES / "tran_small.txt").read_text().splitlines()
    damage(lines)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.load_waves(path)


def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.load_waves(tmp_path / "absent.txt")


# Rotation components

def test_rotation_split():
    t, i = sine(frequency=7.3e9)
    _, q = sine(frequency=7.3e9, phase_deg=-90)
    forward, reverse = measure.rotation_amplitudes(t, i, q, 1e-9, 2e-9)
    report("forward", forward)
    assert forward == pytest.approx(0.3, rel=0.01)
    assert reverse < 0.02 * forward
    swapped_forward, swapped_reverse = measure.rotation_amplitudes(t, q, i, 1e-9, 2e-9)
    assert swapped_forward == pytest.approx(reverse, abs=1e-6)
    assert swapped_reverse == pytest.approx(forward, abs=1e-6)


def test_rotation_mixed():
    t, i = sine(amplitude=0.2)
    _, q = sine(amplitude=0.2, phase_deg=-90)
    _, i_back = sine(amplitude=0.05)
    _, q_back = sine(amplitude=0.05, phase_deg=90)
    forward, reverse = measure.rotation_amplitudes(t, i + i_back, q + q_back, 1e-9, 3e-9)
    assert forward == pytest.approx(0.2, rel=0.02)
    assert reverse == pytest.approx(0.05, rel=0.05)


def test_rotation_rejects_bad_window():
    t, i = sine()
    with pytest.raises(MeasureError):
        measure.rotation_amplitudes(t, i, i, 4e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.rotation_amplitudes(t, np.zeros_like(t), np.zeros_like(t), 1e-9, 2e-9)


def test_growth_sign_and_size():
    assert measure.growth_per_second(1.0, math.e, 1e-9) == pytest.approx(1e9)
    assert measure.growth_per_second(math.e, 1.0, 1e-9) == pytest.approx(-1e9)
    with pytest.raises(MeasureError):
        measure.growth_per_second(0.0, 1.0, 1e-9)


# Signed FM sum

def test_signed_fm_known_source():
    # 1e-24 A^2/Hz through 20 kohm onto a gate of 0.25 GHz/V: 25 Hz^2/Hz, 1.25e-11 at 1 MHz
    one = measure.signed_fm_dbc([(1e-24, [(20e3, 0.25e9)])], 1e6)
    report("one_source_dbc", one)
    assert one == pytest.approx(10 * math.log10(1.25e-11), abs=1e-9)
    assert one == pytest.approx(-109.0309, abs=1e-4)
    assert measure.signed_fm_dbc([(1e-24, [(-20e3, 0.25e9)])], 1e6) == pytest.approx(one)
    assert measure.signed_fm_dbc([(4e-24, [(20e3, 0.25e9)])], 1e6) - one == pytest.approx(6.0206, abs=1e-4)
    assert measure.signed_fm_dbc([(1e-24, [(20e3, 0.25e9)])], 2e6) - one == pytest.approx(-6.0206, abs=1e-4)


def test_signed_fm_opposite_paths_cancel():
    known = (1e-24, [(20e3, 0.25e9)])
    cancelled = (1e-24, [(20e3, 0.25e9), (-10e3, 0.5e9)])
    with pytest.raises(MeasureError, match="no FM noise"):
        measure.signed_fm_dbc([cancelled], 1e6)
    assert measure.signed_fm_dbc([cancelled, known], 1e6) == pytest.approx(-109.0309, abs=1e-4)

    # Independent sources add in power
    assert measure.signed_fm_dbc([known, known], 1e6) == pytest.approx(-109.0309 + 3.0103, abs=1e-4)
    print("opposite paths of one source cancel, two sources add in power")


def test_signed_fm_sign_and_phase_matter():
    # 5e12 - 2e12 Hz/A against 5e12 + 2e12 Hz/A
    against = measure.signed_fm_dbc([(1e-24, [(20e3, 0.25e9), (-4e3, 0.5e9)])], 1e6)
    along = measure.signed_fm_dbc([(1e-24, [(20e3, 0.25e9), (4e3, 0.5e9)])], 1e6)
    report("against_dbc", against)
    report("along_dbc", along)
    assert against == pytest.approx(-109.0309 + 20 * math.log10(3 / 5), abs=1e-4)
    assert along == pytest.approx(-109.0309 + 20 * math.log10(7 / 5), abs=1e-4)
    assert measure.signed_fm_dbc([(1e-24, [(20e3, -0.25e9), (4e3, 0.5e9)])], 1e6) == pytest.approx(against)

    # Paths in quadrature add in power, and a complex transimpedance counts by its magnitude
    quadrature = measure.signed_fm_dbc([(1e-24, [(20e3, 0.25e9), (20e3j, 0.25e9)])], 1e6)
    assert quadrature == pytest.approx(-109.0309 + 3.0103, abs=1e-4)
    assert measure.signed_fm_dbc([(1e-24, [(20e3 + 20e3j, 0.25e9)])], 1e6) == pytest.approx(quadrature)


def test_signed_fm_rejects_bad_inputs():
    path = (20e3, 0.25e9)
    cases = {"no sources": [], "no paths": [(1e-24, [])], "zero density": [(0.0, [path])],
             "negative density": [(-1e-24, [path])], "NaN density": [(math.nan, [path])],
             "NaN transimpedance": [(1e-24, [(math.nan, 0.25e9)])], "infinite push": [(1e-24, [(20e3, math.inf)])],
             "text": [(1e-24, [("twenty", 0.25e9)])], "short path": [(1e-24, [(20e3,)])],
             "long path": [(1e-24, [(20e3, 0.25e9, 1.0)])], "no density": [([path],)]}
    for name, sources in cases.items():
        with pytest.raises(MeasureError):
            measure.signed_fm_dbc(sources, 1e6)
        print(f"{name}: rejected")
    with pytest.raises(MeasureError):
        measure.signed_fm_dbc([(1e-24, [path])], 0)
