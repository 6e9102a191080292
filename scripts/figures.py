#!/usr/bin/env python3
# Bench figures from ngspice waves

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PAIRS = (("i0", "q0"), ("i1", "q1"))


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def waves_file():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 2:
        return Path(sys.argv[2])
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set and no waves file was given")
    return Path(folder) / ("run.log" if sys.argv[1] == "cv" else "waves.txt")


def differential(waves, output):
    return waves[f"v(out_{output}_p)"] - waves[f"v(out_{output}_n)"]


def settled_window(t, fraction):
    return t[0] + (t[-1] - t[0]) * fraction


def phase_figures(t, waves, start):
    leads, mismatches = [], []
    for i_name, q_name in PAIRS:
        i_diff, q_diff = differential(waves, i_name), differential(waves, q_name)
        leads.append(measure.lead_deg(t, i_diff, q_diff, start))
        mismatches.append(measure.amplitude_mismatch_db(
            measure.peak_to_peak(t, i_diff, start), measure.peak_to_peak(t, q_diff, start)))
    return leads, mismatches


# Function bench

def function(waves):
    t = waves["time"]
    start = settled_window(t, 0.6)
    window = t >= start
    print(f"measuring from {start * 1e9:.2f} ns")

    # Swing as the plain excursion, defined with or without oscillation
    swings = [float(np.ptp(differential(waves, name)[window])) for pair in PAIRS for name in pair]
    report("swing_mvpp", min(swings) * 1e3)

    # Power and core operating point
    supply = waves["v(supply)"][window]
    report("power_mw", float(np.mean(supply * waves["supply_current"][window])) * 1e3)
    report("core_current_ma", float(np.mean(waves["core_current"][window])) * 1e3)
    report("tank_dc_v", float(np.mean(waves["v(xdut.d_ip)"][window])))
    report("oxide_peak_v", oxide_peak(waves, window))

    # Frequency and phase need a running oscillator
    # Without one they are left out, and the missing figures fail their rows.
    try:
        frequency = measure.frequency(t, differential(waves, "i0"), start)
        leads, mismatches = phase_figures(t, waves, start)
    except measure.MeasureError as error:
        print(f"frequency and phase not measured: {error}")
        return
    report("f_ghz", frequency / 1e9)
    for lead in leads:
        report("lead_deg", lead)
    report("quad_error_deg", measure.quad_error_deg(leads))
    report("amp_mismatch_db", max(mismatches))


def oxide_peak(waves, window):
    node = {name[2:-1].replace("xdut.", "").replace("xcore.xcell_ip.", ""): value[window]
            for name, value in waves.items() if name.startswith("v(")}
    stresses = [
        node["vdd"] - node["g_ip"],             # core pMOS gate-source
        node["g_ip"] - node["d_ip"],            # core pMOS gate-drain
        node["tune"] - node["gate_var"],        # tuning capacitors
        node["tune"] - node["drain_var"],
        node["m1"] - node["d_ip"],              # link pair
        node["m1"] - node["g_qn"],
        node["tail_gate"] - node["d_ip"],       # tail gate-drain
        node["tail_gate"],                      # tail gate-source
    ]
    return max(float(np.max(np.abs(stress))) for stress in stresses)


# Tuning staircase

def plateaus(t, level, least_span=2e-9, tolerance=1e-3):
    """(start, end, level) of each stretch where the level holds still."""
    edges = np.flatnonzero(np.abs(np.diff(level)) > tolerance)
    bounds = np.concatenate(([0], edges + 1, [len(t) - 1]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if t[last] - t[first] >= least_span:
            found.append((t[first], t[last], float(level[first])))
    return found


def tune_steps(waves):
    """Vtune level, frequency in GHz and both pairs' leads of each settled step."""
    t = waves["time"]
    steps = plateaus(t, waves["v(vtune_drive)"])
    if len(steps) != 9:
        raise measure.MeasureError(f"expected 9 Vtune steps, found {len(steps)}")

    # Measure the last 1.2 ns of each step
    levels, frequencies, leads, lags = [], [], [], []
    i_diff = differential(waves, "i0")
    tune_node = waves["v(xdut.tune)"]
    for start, end, level in steps:
        window = (t >= end - 1.2e-9) & (t <= end)
        lags.append(level - float(np.mean(tune_node[window])))
        frequency = measure.frequency(t[window], i_diff[window]) / 1e9
        step_leads, _ = phase_figures(t[window], {name: value[window] for name, value in waves.items()}, 0.0)
        levels.append(level)
        frequencies.append(frequency)
        leads.append(step_leads)
        print(f"vtune {level:.3f} V: {frequency:.4f} GHz, lead {min(step_leads):.2f} deg, tune node {lags[-1] * 1e3:+.1f} mV")

    # The tune node's lag must move the frequency by under 10 MHz
    slopes = np.gradient(np.array(frequencies), np.array(levels))
    worst = float(np.max(np.abs(slopes * np.array(lags)))) * 1e3
    print(f"largest frequency error from the tune node lag: {worst:.1f} MHz")
    if worst > 10 or max(abs(lag) for lag in lags) > 30e-3:
        raise measure.MeasureError(f"tune node has not settled ({worst:.1f} MHz error)")
    return levels, frequencies, leads


def tune(waves):
    levels, frequencies, leads = tune_steps(waves)
    report("f_min_ghz", min(frequencies))
    report("f_max_ghz", max(frequencies))
    report("slope_reversals", measure.slope_reversals(frequencies))
    report("kvco_ghz_per_v", (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0]))
    for lead in leads[0] + leads[-1]:
        report("lead_deg", lead)


# Phase sequence

def sequence(waves):
    t = waves["time"]
    kick = round(float(os.environ["SIGNOFF_KICK"]))

    # Kick 3 must have forced Q ahead of I before its release
    if kick == 3:
        forward, reverse = measure.rotation_amplitudes(
            t, differential(waves, "i0"), differential(waves, "q0"), 2.0e-9, 2.5e-9)
        print(f"while forced: forward {forward * 1e3:.1f} mV, reverse {reverse * 1e3:.1f} mV")
        if reverse < 3 * forward:
            raise measure.MeasureError("kick 3 did not seed the reverse rotation")

    start = t[-1] - 2e-9
    report("f_ghz", measure.frequency(t, differential(waves, "i0"), start) / 1e9)
    leads, _ = phase_figures(t, waves, start)
    for lead in leads:
        report("lead_deg", lead)
    report("quad_error_deg", measure.quad_error_deg(leads))


# Start-up

def startup(waves):
    t = waves["time"]
    tank = waves["v(xdut.d_ip)"] - waves["v(xdut.d_in)"]
    report("t90_ns", measure.t90(t, tank) * 1e9)
    report("tank_vpp", measure.peak_to_peak(t, tank, t[-1] - 2e-9))


# Tuning capacitor C-V

def cv(log_path):
    curves = {}
    for line in Path(log_path).read_text().splitlines():
        words = line.split()
        if words[:1] != ["cv"]:
            continue
        if len(words) != 4:
            raise measure.MeasureError(f"garbled C-V line: {line!r}")
        gate, level, capacitance = (float(word) for word in words[1:])
        curves.setdefault(gate, []).append((level, capacitance))
    if len(curves) != 3 or any(len(points) < 20 for points in curves.values()):
        raise measure.MeasureError(f"expected three C-V sweeps of 20 points or more, found {len(curves)}")

    # Largest move against the curve's main direction, as a share of its range
    # Deep inversion droops by a few percent at large gate-source voltage, which is
    # no accumulation branch, so the row allows 5 %.
    backslide = 0.0
    for gate, points in sorted(curves.items()):
        capacitance = np.array([value for _, value in sorted(points)])
        span = capacitance.max() - capacitance.min()
        if capacitance[-1] < capacitance[0]:
            capacitance = -capacitance
        against = float(np.max(np.maximum.accumulate(capacitance) - capacitance)) / span
        print(f"gate {gate:+.1f} V: {abs(capacitance).min() * 1e15:.1f} to {abs(capacitance).max() * 1e15:.1f} fF, "
              f"{against * 100:.1f} % against")
        backslide = max(backslide, against)
    report("cv_backslide_pct", backslide * 100)
    bias = np.array([value for _, value in sorted(curves[0.2])])
    report("cv_ratio", bias.max() / bias.min())


# Rest without a kick

def rest(waves):
    t = waves["time"]
    tank = waves["v(xdut.d_ip)"] - waves["v(xdut.d_in)"]
    for start in (0.0, 5e-9):
        window = (t >= start) & (t <= start + 1e-9)
        report(f"tank_vpp_{start * 1e9:.0f}ns", float(np.ptp(tank[window])))


# Small-signal rotation growth

def rotation(waves):
    t = waves["time"]
    i_diff = waves["v(xdut.d_ip)"] - waves["v(xdut.d_in)"]
    q_diff = waves["v(xdut.d_qp)"] - waves["v(xdut.d_qn)"]
    if "SIGNOFF_ROTATION" not in os.environ:
        raise measure.MeasureError("SIGNOFF_ROTATION is not set")
    seeded = 0 if float(os.environ["SIGNOFF_ROTATION"]) > 0 else 1

    # Compare 0.5 ns windows one nanosecond apart, after the release at 1 ns
    early = measure.rotation_amplitudes(t, i_diff, q_diff, 1.0e-9, 1.5e-9)
    late = measure.rotation_amplitudes(t, i_diff, q_diff, 2.0e-9, 2.5e-9)
    print(f"forward {early[0] * 1e3:.3f} -> {late[0] * 1e3:.3f} mV, reverse {early[1] * 1e3:.3f} -> {late[1] * 1e3:.3f} mV")
    report("seed_mv", early[seeded] * 1e3)
    report("growth_per_ns", measure.growth_per_second(early[seeded], late[seeded], 1e-9) * 1e-9)


def main():
    benches = {"function": function, "tune": tune, "sequence": sequence,
               "startup": startup, "rotation": rotation, "rest": rest, "cv": cv}
    if len(sys.argv) < 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: figures.py {{{'|'.join(benches)}}} [waves.txt]")
    path = waves_file()
    print(f"reading {path}")

    # The C-V sweep is read from the ngspice log, every other bench from its waves
    if sys.argv[1] == "cv":
        cv(path)
    else:
        benches[sys.argv[1]](measure.load_waves(path))


if __name__ == "__main__":
    main()
