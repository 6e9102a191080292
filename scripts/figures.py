#!/usr/bin/env python3
# Bench figures from ngspice waves

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PAIRS = (("i0", "q0"), ("i1", "q1"))

SETTLED_FRACTION = 0.6
FUNCTION_STOP = 10e-9
SEQUENCE_WINDOW = 2e-9
TUNE_WINDOW = 1.2e-9
TUNE_STEPS = 9
PUSHING_RUNS = 2
ENVELOPE_SPAN = 0.6e-9

# Largest share of the pushing figure that the two runs' gate offsets may explain
PUSHING_GATE_SHARE = 0.1

# Gate bias check
# Replicas of a tuning slice on each side and level, whose means per level the benches write
LEVELS = (1, 2, 3)
GATES = tuple(f"v(replica_gate{level})" for level in LEVELS)
REFERENCES = tuple(f"vgb_reference{level}" for level in LEVELS)
# Largest |Kvco| between neighbouring levels of the tune bench at tt, ss_hot, ss_cold
# and ff_cold on the schematic core (4.47 GHz/V at ss_hot, 0.54 to 0.65 V), rounded up.
KVCO_BOUND_GHZ_PER_V = 4.5
GATE_ERROR_LIMIT_MHZ = 10

# Supply currents that bypass the core
# A kit resistor is an r3_cmc device, whose ibody runs from its second pin to its
# first, so one with its first pin on vdd draws -ibody. Any device that a schematic
# block puts on vdd must be listed here and probed in the function deck.
MIRROR_PMOS = ("xpmos_diode", "xpmos_buffer", "xpmos_common", "xstart_load")
BIAS_RESISTORS = ("xrtop", "xrm1", "xrm2", "xrm3", "xrm4")
BUFFERS = ("i0", "i1", "q0", "q1")
BLOCK_CURRENTS = (
    [(f"@n.xdut.xbias.{device}.nsg13_lv_pmos[ids]", 1) for device in MIRROR_PMOS]
    + [(f"@n.xdut.xvbias.{resistor}.nr1[ibody]", -1) for resistor in BIAS_RESISTORS]
    + [(f"@n.xdut.xbuf_{buffer}.{load}.nr1[ibody]", -1) for buffer in BUFFERS for load in ("xload_p", "xload_n")]
    + [("@iref[current]", 1), ("@rref[i]", 1)]
)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def vector(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"no vector {name} in the waves")
    return waves[name]


def differential(waves, output):
    return vector(waves, f"v(out_{output}_p)") - vector(waves, f"v(out_{output}_n)")


def settled_window(t, fraction):
    return t[0] + (t[-1] - t[0]) * fraction


def window_of(waves, start, end):
    t = waves["time"]
    keep = (t >= start) & (t <= end)
    return {name: value[keep] for name, value in waves.items()}


def phase_figures(t, waves, start):
    leads, mismatches = [], []
    for i_name, q_name in PAIRS:
        i_diff, q_diff = differential(waves, i_name), differential(waves, q_name)
        leads.append(measure.lead_deg(t, i_diff, q_diff, start))
        mismatches.append(measure.amplitude_mismatch_db(
            measure.peak_to_peak(t, i_diff, start), measure.peak_to_peak(t, q_diff, start)))
    return leads, mismatches


def ngspice_seconds(log_path):
    """Run time that ngspice printed for rusage totalcputime."""
    # This ngspice build has no getrusage and labels the figure elapsed time. A run is
    # one thread, so the figure is its CPU time whenever the run has a core of its own.
    log_path = Path(log_path)
    if not log_path.is_file():
        raise measure.MeasureError(f"{log_path}: no such file")
    found = re.findall(r"^Total (?:CPU|elapsed) time \(seconds\) = +([0-9.]+)", log_path.read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{log_path}: ngspice printed no run time (rusage totalcputime)")
    return float(found[-1])


# Gate bias offset

def gate_offsets_mv(waves, start, end=None, preset=False):
    """Mean of each level's gate replica over the window less its operating point, in mV.

    A run that holds the levels at a preset through its operating point carries each
    string level as vgb_reference1 to 3, and the offsets are taken from those.
    """
    offsets = []
    for gate_name, reference_name in zip(GATES, REFERENCES):
        gate = vector(waves, gate_name)
        offset = measure.offset_from_start(waves["time"], gate, start, end)
        if preset:
            offset += float(gate[0]) - float(vector(waves, reference_name)[0])
        offsets.append(offset * 1e3)
    return np.array(offsets)


def gate_offset_mv(waves, start, end=None, preset=False):
    """The levels' gate offset of largest magnitude, in mV.

    Every slice pushes the frequency the same way, so the largest offset times the
    whole slope bounds what the three offsets do together.
    """
    return largest(gate_offsets_mv(waves, start, end, preset))


def gate_error_mhz(offset_mv, kvco_ghz_per_v):
    """Frequency error in MHz that a gate bias offset causes.

    The tuning gates face the tune node across the same capacitors, so the
    frequency moves with the gate bias at about -Kvco.
    """
    return -kvco_ghz_per_v * offset_mv


def check_gate_error(error_mhz):
    report("gate_error_mhz", error_mhz)
    if abs(error_mhz) > GATE_ERROR_LIMIT_MHZ:
        raise measure.MeasureError(f"gate bias offset moves the frequency by {error_mhz:+.1f} MHz,"
                                   f" more than {GATE_ERROR_LIMIT_MHZ} MHz")


def bounded_gate_error(waves, start, preset=False):
    """Print the gate offset and return its error at the Kvco bound (Kvco is negative)."""
    offset = gate_offset_mv(waves, start, preset=preset)
    report("gate_offset_mv", offset)
    return gate_error_mhz(offset, -KVCO_BOUND_GHZ_PER_V)


# Function bench

def core_current(waves):
    """Supply current less every current drawn from vdd outside the core, in A."""
    current = np.array(vector(waves, "supply_current"), dtype=float)
    for name, sign in BLOCK_CURRENTS:
        current = current - sign * vector(waves, name)

    # Reject a probe that the list above does not account for
    known = {name for name, _ in BLOCK_CURRENTS}
    unknown = sorted(name for name in waves if name.startswith("@") and name not in known)
    if unknown:
        raise measure.MeasureError(f"current probes without a sign: {', '.join(unknown)}")
    return current


def gate_sensitivity(first, waves, start):
    """Frequency change per volt of gate offset between the first run and the
    preset run, in GHz/V, or None where the two runs do not tell it."""
    try:
        frequencies = [measure.frequency(run["time"], differential(run, "i0"), start) / 1e9 for run in (first, waves)]
    except measure.MeasureError:
        return None
    moved = float(np.mean(gate_offsets_mv(waves, start, preset=True) - gate_offsets_mv(first, start))) * 1e-3
    if abs(moved) < 5e-3:
        return None
    sensitivity = (frequencies[1] - frequencies[0]) / moved
    return sensitivity if sensitivity > 0 else None


def function(waves, first=None):
    t = waves["time"]
    start = settled_window(t, SETTLED_FRACTION)
    window = t >= start
    print(f"measuring from {start * 1e9:.2f} ns")

    # Swing as the plain excursion, defined with or without oscillation
    swings = [float(np.ptp(differential(waves, name)[window])) for pair in PAIRS for name in pair]
    report("swing_mvpp", min(swings) * 1e3)

    # Power and core operating point
    supply = vector(waves, "v(supply)")[window]
    report("power_mw", float(np.mean(supply * vector(waves, "supply_current")[window])) * 1e3)
    report("core_current_ma", float(np.mean(core_current(waves)[window])) * 1e3)
    report("tank_dc_v", float(np.mean(vector(waves, "v(xdut.d_ip)")[window])))
    # Judge the gate offset at the slope that the two runs show, else at the bound
    offset = gate_offset_mv(waves, start, preset=True)
    report("gate_offset_mv", offset)
    sensitivity = None if first is None else gate_sensitivity(first, waves, start)
    if sensitivity is None:
        print(f"gate sensitivity not measured, taken at the bound of {KVCO_BOUND_GHZ_PER_V} GHz/V")
        sensitivity = KVCO_BOUND_GHZ_PER_V
    report("gate_sensitivity_ghz_per_v", sensitivity)
    error = gate_error_mhz(offset, -sensitivity)

    # Frequency and phase need a running oscillator
    # Without one they are left out, and the missing figures fail their rows.
    try:
        frequency = measure.frequency(t, differential(waves, "i0"), start)
        leads, mismatches = phase_figures(t, waves, start)
    except measure.MeasureError as problem:
        print(f"frequency and phase not measured: {problem}")
    else:
        report("f_ghz", frequency / 1e9)
        for lead in leads:
            report("lead_deg", lead)
        report("quad_error_deg", measure.quad_error_deg(leads))
        report("amp_mismatch_db", max(mismatches))

        # Lead of the fundamentals, free of each buffer's own offset
        fundamentals = [measure.fundamental_lead_deg(t, differential(waves, i_name), differential(waves, q_name), start)
                        for i_name, q_name in PAIRS]
        report("lead_fundamental_deg", fundamentals[int(np.argmax(np.abs(np.array(fundamentals) - 90)))])
    check_gate_error(error)


# Oxide and junction stress, schematic only

CELLS = ("ip", "in", "qp", "qn")
# Ring links, drain side to gate side, as in the core
LINKS = {1: ("d_ip", "g_qn"), 2: ("d_qn", "g_in"), 3: ("d_in", "g_qp"), 4: ("d_qp", "g_ip")}


def oxide(waves):
    t = waves["time"]
    window = t >= settled_window(t, SETTLED_FRACTION)

    def node(name):
        return vector(waves, f"v({name})")[window]

    vdd, tune = node("vdd"), node("xdut.tune")
    groups = {"core": [], "tuning": [], "link": []}
    slices = {level: [] for level in LEVELS}
    for cell in CELLS:
        gate, drain = node(f"xdut.g_{cell}"), node(f"xdut.d_{cell}")
        tail = node(f"xdut.xcore.xcell_{cell}.tail_gate")
        groups["core"] += [vdd - gate, gate - drain, tail - drain, tail]

        # Tuning slices: gate to channel (tune) and gate to well (vdd)
        for side in ("gate_var", "drain_var"):
            for level in LEVELS:
                capacitor = node(f"xdut.xcore.xcell_{cell}.{side}{level}")
                slices[level] += [tune - capacitor, vdd - capacitor]
    groups["tuning"] = [stress for level in LEVELS for stress in slices[level]]
    for level in LEVELS:
        report(f"oxide_level{level}_v", max(float(np.max(np.abs(stress))) for stress in slices[level]))

    # Link pairs: each device's gate against its channel (the middle) and its well (vdd)
    forward = []
    for link, (_, gate_net) in LINKS.items():
        middle = node(f"xdut.m{link}")
        drain_side, gate = node(f"xdut.xcore.xlink{link}.drain_side"), node(f"xdut.{gate_net}")
        groups["link"] += [drain_side - middle, drain_side - vdd, gate - middle, gate - vdd]
        forward.append(float(np.max(middle - vdd)))

    peaks = {name: max(float(np.max(np.abs(stress))) for stress in stresses) for name, stresses in groups.items()}
    for name, peak in peaks.items():
        report(f"oxide_{name}_v", peak)
    report("oxide_peak_v", max(peaks.values()))

    # The middles' p+ diffusions sit in wells on vdd, so a middle above vdd forward-biases them
    report("link_forward_v", max(forward))


# Tuning, nine fixed-Vtune runs

def tune_steps(folder):
    """Vtune level, frequency in GHz, both pairs' leads and the gate offset in mV of each run."""
    levels, frequencies, leads, offsets = [], [], [], []
    count = max(TUNE_STEPS, len(list(Path(folder).glob("waves_*.txt"))))
    for index in range(count):
        waves = measure.load_waves(Path(folder) / f"waves_{index}.txt")
        t = waves["time"]
        drive = vector(waves, "v(vtune_drive)")
        if np.ptp(drive) > 1e-6:
            raise measure.MeasureError(f"run {index}: Vtune moves by {np.ptp(drive) * 1e3:.3f} mV")

        # Measure the end of each run
        start = t[-1] - TUNE_WINDOW
        step_leads, _ = phase_figures(t, waves, start)
        levels.append(float(drive[0]))
        frequencies.append(measure.frequency(t, differential(waves, "i0"), start) / 1e9)
        leads.append(step_leads)
        offsets.append(gate_offset_mv(waves, start, preset=True))

    # Check the levels: 0.1 V upward in equal steps
    levels = np.array(levels)
    spacing = np.diff(levels)
    if abs(levels[0] - 0.1) > 1e-6 or np.any(spacing <= 0) or np.ptp(spacing) > 1e-6:
        raise measure.MeasureError(f"Vtune levels {np.round(levels, 4).tolist()} are not 0.1 V upward in equal steps")
    return levels, np.array(frequencies), leads, np.array(offsets)


def largest(values):
    return float(values[int(np.argmax(np.abs(values)))])


def tune(folder):
    levels, frequencies, leads, offsets = tune_steps(folder)

    # Judge each run's gate offset by its own local slope
    slopes = np.gradient(frequencies, levels)
    errors = gate_error_mhz(offsets, slopes)
    for level, frequency, step_leads, slope, offset, error in zip(levels, frequencies, leads, slopes, offsets, errors):
        print(f"vtune {level:.3f} V: {frequency:.4f} GHz, lead {min(step_leads):.2f} deg, slope {slope:+.2f} GHz/V,"
              f" gate offset {offset:+.2f} mV, error {error:+.1f} MHz")

    report("f_min_ghz", float(frequencies.min()))
    report("f_max_ghz", float(frequencies.max()))
    report("slope_reversals", measure.slope_reversals(frequencies))
    mean_slope = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
    report("kvco_ghz_per_v", mean_slope)

    # Judge the steepest step between neighbouring levels against the mean slope
    steps = np.diff(frequencies) / np.diff(levels)
    if mean_slope == 0:
        raise measure.MeasureError("the frequency does not move over the Vtune range")
    report("kvco_peak_ghz_per_v", largest(steps))
    report("kvco_peak_ratio", float(np.max(np.abs(steps)) / abs(mean_slope)))
    for lead in leads[0] + leads[-1]:
        report("lead_deg", lead)
    report("gate_offset_mv", largest(offsets))
    check_gate_error(largest(errors))


# Phase sequence

def sequence(waves):
    t = waves["time"]
    if "SIGNOFF_KICK" not in os.environ:
        raise measure.MeasureError("SIGNOFF_KICK is not set")
    kick = round(float(os.environ["SIGNOFF_KICK"]))

    # Kick 3 must have forced Q ahead of I before its release
    if kick == 3:
        forward, reverse = measure.rotation_amplitudes(
            t, differential(waves, "i0"), differential(waves, "q0"), 2.0e-9, 2.5e-9)
        print(f"while forced: forward {forward * 1e3:.1f} mV, reverse {reverse * 1e3:.1f} mV")
        if reverse < 3 * forward:
            raise measure.MeasureError("kick 3 did not seed the reverse rotation")

    # Read phase only
    # The frequency here still carries the start-up shift of the gate bias, which the
    # function and tune benches take out, so it is not printed.
    start = t[-1] - SEQUENCE_WINDOW
    leads, _ = phase_figures(t, waves, start)
    for lead in leads:
        report("lead_deg", lead)
    report("quad_error_deg", measure.quad_error_deg(leads))
    report("gate_offset_mv", gate_offset_mv(waves, start))
    report("envelope_trend_pct", envelope_trend_pct(t, differential(waves, "i0"), start))


def envelope_trend_pct(t, v, start):
    """Swing at the end of the window over its swing at the start, less one, in %."""
    end = t[-1]
    if end - start < 2 * ENVELOPE_SPAN:
        raise measure.MeasureError(f"window of {(end - start) * 1e9:.2f} ns is too short for an envelope trend")
    first = measure.peak_to_peak(*window_arrays(t, v, start, start + ENVELOPE_SPAN))
    last = measure.peak_to_peak(*window_arrays(t, v, end - ENVELOPE_SPAN, end))
    print(f"envelope {first * 1e3:.0f} to {last * 1e3:.0f} mVpp over {(end - start) * 1e9:.1f} ns")
    return (last / first - 1) * 100


def window_arrays(t, v, start, end):
    keep = (t >= start) & (t <= end)
    return t[keep], v[keep]


# Supply pushing at fixed Vtune

def pushing(folder):
    supplies, frequencies, offsets, sensitivities = [], [], [], []
    for index in range(PUSHING_RUNS):
        waves = measure.load_waves(Path(folder) / f"waves_{index}.txt")
        first = measure.load_waves(Path(folder) / f"first_{index}.txt")
        t = waves["time"]
        start = settled_window(t, SETTLED_FRACTION)
        supply = float(np.mean(vector(waves, "v(vdd)")[t >= start]))
        frequency = measure.frequency(t, differential(waves, "i0"), start) / 1e9
        lead = measure.lead_deg(t, differential(waves, "i0"), differential(waves, "q0"), start)
        offset = gate_offset_mv(waves, start, preset=True)
        sensitivity = gate_sensitivity(first, waves, start)
        print(f"run {index}: vdd {supply:.4f} V, {frequency:.4f} GHz, lead {lead:.2f} deg, gate offset {offset:+.2f} mV,"
              f" gate sensitivity {'not measured' if sensitivity is None else f'{sensitivity:.2f} GHz/V'}")
        report("lead_deg", lead)
        supplies.append(supply)
        frequencies.append(frequency)
        offsets.append(offset)
        sensitivities.append(sensitivity)

    # Check the supplies step upward
    step = supplies[1] - supplies[0]
    if not 0.04 < step < 0.08:
        raise measure.MeasureError(f"the supply steps by {step * 1e3:.1f} mV, not about 60 mV upward")
    value = (frequencies[1] - frequencies[0]) / step * 1e3
    report("pushing_signed_mhz_per_v", value)
    report("pushing_mhz_per_v", abs(value))

    # Bound what the gate offsets can explain, at the larger slope that the runs show, else at the bound
    slope = KVCO_BOUND_GHZ_PER_V if None in sensitivities else max(sensitivities)
    report("gate_sensitivity_ghz_per_v", slope)
    explained = slope * abs(offsets[1] - offsets[0]) / step
    report("pushing_gate_error_mhz_per_v", explained)
    if explained > PUSHING_GATE_SHARE * abs(value):
        raise measure.MeasureError(f"the gate offsets explain {explained:.0f} MHz/V of {abs(value):.0f} MHz/V")


# Settled frequency against the function bench's reading

def settle(waves):
    t = waves["time"]
    span = (1 - SETTLED_FRACTION) * FUNCTION_STOP
    if t[-1] < FUNCTION_STOP + span:
        raise measure.MeasureError(f"run ends at {t[-1] * 1e9:.1f} ns, too short to settle")
    windows = {"bench": (FUNCTION_STOP - span, FUNCTION_STOP), "end": (t[-1] - span, t[-1])}

    # Read the frequency and gate offset in the function bench's window and at the end
    frequency, offset = {}, {}
    for name, (start, end) in windows.items():
        part = window_of(waves, start, end)
        frequency[name] = measure.frequency(part["time"], differential(part, "i0")) / 1e9
        offset[name] = gate_offset_mv(waves, start, end, preset=True)
        print(f"{name} window {start * 1e9:.1f} to {end * 1e9:.1f} ns: {frequency[name]:.4f} GHz,"
              f" gate offset {offset[name]:+.2f} mV")

    shift = (frequency["end"] - frequency["bench"]) * 1e3
    report("f_bench_ghz", frequency["bench"])
    report("f_end_ghz", frequency["end"])
    report("f_shift_mhz", shift)
    report("gate_offset_bench_mv", offset["bench"])
    report("gate_offset_end_mv", offset["end"])
    report("gate_error_mhz", gate_error_mhz(offset["bench"], -KVCO_BOUND_GHZ_PER_V))
    moved = offset["end"] - offset["bench"]
    if abs(moved) >= 1:
        print(f"frequency moved with the gate bias at {shift / moved:+.2f} GHz/V,"
              f" against a bound of {KVCO_BOUND_GHZ_PER_V} GHz/V")


# Start-up

def startup(waves):
    t = waves["time"]
    tank = vector(waves, "v(xdut.d_ip)") - vector(waves, "v(xdut.d_in)")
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
    tank = vector(waves, "v(xdut.d_ip)") - vector(waves, "v(xdut.d_in)")
    for start in (0.0, 5e-9):
        window = (t >= start) & (t <= start + 1e-9)
        report(f"tank_vpp_{start * 1e9:.0f}ns", float(np.ptp(tank[window])))


# Small-signal rotation growth

def rotation(waves):
    t = waves["time"]
    i_diff = vector(waves, "v(xdut.d_ip)") - vector(waves, "v(xdut.d_in)")
    q_diff = vector(waves, "v(xdut.d_qp)") - vector(waves, "v(xdut.d_qn)")
    if "SIGNOFF_ROTATION" not in os.environ:
        raise measure.MeasureError("SIGNOFF_ROTATION is not set")
    seeded = 0 if float(os.environ["SIGNOFF_ROTATION"]) > 0 else 1

    # Compare 0.5 ns windows one nanosecond apart, after the release at 1 ns
    early = measure.rotation_amplitudes(t, i_diff, q_diff, 1.0e-9, 1.5e-9)
    late = measure.rotation_amplitudes(t, i_diff, q_diff, 2.0e-9, 2.5e-9)
    print(f"forward {early[0] * 1e3:.3f} -> {late[0] * 1e3:.3f} mV, reverse {early[1] * 1e3:.3f} -> {late[1] * 1e3:.3f} mV")
    report("seed_mv", early[seeded] * 1e3)
    report("growth_per_ns", measure.growth_per_second(early[seeded], late[seeded], 1e-9) * 1e-9)


def run_folder():
    if len(sys.argv) > 2:
        return Path(sys.argv[2])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(folder)


def main():
    benches = {"function": function, "oxide": oxide, "tune": tune, "pushing": pushing, "sequence": sequence, "settle": settle,
               "startup": startup, "rotation": rotation, "rest": rest, "cv": cv}
    bench = sys.argv[1] if len(sys.argv) > 1 else None
    if bench not in benches:
        sys.exit(f"usage: figures.py {{{'|'.join(benches)}}} [run folder]")

    # Read the run time first, so that it is printed even when a check fails
    # The C-V sweep is read from the ngspice log, the tuning runs from nine files,
    # every other bench from its waves.
    try:
        folder = run_folder()
        print(f"reading {folder}")
        report("cpu_s", ngspice_seconds(folder / "run.log"))
        if bench == "cv":
            cv(folder / "run.log")
        elif bench == "tune":
            tune(folder)
        elif bench == "pushing":
            pushing(folder)
        elif bench == "function":
            function(measure.load_waves(folder / "waves.txt"), measure.load_waves(folder / "first.txt"))
        else:
            benches[bench](measure.load_waves(folder / "waves.txt"))
    except measure.MeasureError as error:
        sys.exit(f"figures.py {bench}: {error}")


if __name__ == "__main__":
    main()
