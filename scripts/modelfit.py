# Model parameter fit

import math
from pathlib import Path

import numpy as np

import measure

FIT_FREQUENCY = 8e9
PHASES = ("ip", "in", "qp", "qn")
PORTS = [f"{side}_{cell}" for cell in PHASES for side in "gd"]
INDEX = {port: number for number, port in enumerate(PORTS)}

# Windings as the core sees them, first and second half of each transformer
WINDINGS = (("g_ip", "d_ip", "d_in", "g_in"), ("g_qp", "d_qp", "d_qn", "g_qn"))

# Step of the tuning capacitors, searched on a grid, in V
STEP_CENTRES = np.arange(-0.5, 2.0, 0.0025)
STEP_WIDTHS = np.arange(0.01, 0.3, 0.0025)
STEP_TOLERANCE = 0.02

# Describing function samples over half a cycle
PHASE_POINTS = 181


def loop_pattern():
    """Currents that each loop's windings push into the eight tank nets.

    A winding's current leaves its first net and enters its second, and the two
    halves of one transformer carry the same current in the differential mode.
    """
    pattern = np.zeros((len(PORTS), 2))
    for loop, (a1, b1, a2, b2) in enumerate(WINDINGS):
        for net, sign in ((b1, 1), (a1, -1), (b2, 1), (a2, -1)):
            pattern[INDEX[net], loop] += sign
    return pattern


def winding_loop(tank):
    """Inductance and series loss of both halves of one transformer in series."""
    return 2 * tank["l"] * (1 + tank["k"]), 2 * tank["r"]


def load_admittance(folder, prefix="ac_", frequency=FIT_FREQUENCY):
    """Admittance matrix of the eight tank nets at one frequency.

    Column k comes from PREFIXk.txt, written with port k driven by 1 V and the others
    at 0 V, each file holding the currents of the eight drive sources.
    """
    columns = []
    for column in range(len(PORTS)):
        path = Path(folder) / f"{prefix}{column}.txt"
        waves = measure.load_waves(path)
        sweep = np.real(waves["frequency"])
        rows = np.flatnonzero(np.isclose(sweep, frequency, rtol=1e-6))
        if len(rows) != 1:
            raise measure.MeasureError(f"{path}: no point at {frequency / 1e9:g} GHz")
        currents = []
        for port in PORTS:
            name = f"i(vdrive_{port})"
            if name not in waves or not np.iscomplexobj(waves[name]):
                raise measure.MeasureError(f"{path}: no complex vector {name}")
            currents.append(-waves[name][rows[0]])
        columns.append(currents)
    admittance = np.array(columns).T
    if not np.all(np.isfinite(admittance)):
        raise measure.MeasureError(f"{folder}: NaN or infinite admittance")
    return admittance


def loop_admittance(admittance):
    """Two-port admittance of the core at the I and Q winding loops.

    Returns the 2x2 admittance and the tank net voltages per volt of I loop
    voltage in the forward rotation (Q lagging I by 90 degrees).
    """
    pattern = loop_pattern()
    impedance = np.linalg.inv(admittance)
    loop = np.linalg.inv(pattern.T @ impedance @ pattern)

    # Drive the forward rotation and scale to one volt on the I loop
    voltages = impedance @ pattern @ np.linalg.solve(loop, np.array([1, -1j]))
    return loop, voltages / (pattern.T @ voltages)[0]


def fit_step(levels, capacitance):
    """Fit c_fixed + c_slope v + c_step (1 + tanh((v - v_step) / w_step)) / 2.

    Returns the parameters and the largest error as a fraction of the mean.
    """
    levels, capacitance = np.asarray(levels, float), np.asarray(capacitance, float)
    if len(levels) < 6 or len(levels) != len(capacitance) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the step fit needs at least six ascending levels")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise measure.MeasureError("the step fit needs positive finite capacitances")
    best = None
    for centre in STEP_CENTRES[(STEP_CENTRES > levels[0]) & (STEP_CENTRES < levels[-1])]:
        for width in STEP_WIDTHS:
            basis = np.stack([np.ones_like(levels), levels, filled(levels, centre, width)], axis=1)
            weights, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
            error = np.max(np.abs(basis @ weights - capacitance))
            if best is None or error < best[0]:
                best = (error, centre, width, weights)
    error, centre, width, (fixed, slope, step) = best
    if step <= 0:
        raise measure.MeasureError("the tuning capacitance does not rise across the sweep")
    return ({"c_fixed": fixed, "c_slope": slope, "c_step": step, "v_step": centre, "w_step": width},
            error / np.mean(capacitance))


def filled(x, centre, width):
    return 0.5 * (1 + np.tanh((np.asarray(x) - centre) / width))


def describing_capacitance(parameters, vtune, amplitude):
    """Fundamental capacitance of the model's tank at a loop amplitude, in F."""
    theta = np.linspace(0, math.pi, PHASE_POINTS)
    weight = np.sin(theta) ** 2
    fraction = 0.0
    for swing, share in ((parameters["swing_gate"], parameters["share_gate"]),
                         (parameters["swing_drain"], 1 - parameters["share_gate"])):
        # Both halves of the oscillator swing in opposite directions
        x = swing * amplitude * np.cos(theta)
        halves = 0.5 * (filled(vtune - x, parameters["v_step"], parameters["w_step"])
                        + filled(vtune + x, parameters["v_step"], parameters["w_step"]))
        fraction += share * np.trapezoid(halves * weight, theta) * 2 / math.pi
    return parameters["c_fixed"] + parameters["c_slope"] * vtune + parameters["c_step"] * fraction


def linear_terms(parameters, vtune):
    step = filled(vtune, parameters["v_step"], parameters["w_step"])
    return {name: parameters[f"{name}_low"] + (parameters[f"{name}_high"] - parameters[f"{name}_low"]) * step
            for name in ("g", "gc", "cc")}


def forward_admittance(parameters, vtune, capacitance, frequency):
    """Admittance of the model's forward rotation at the I loop, with the limiting left out."""
    omega = 2 * math.pi * np.asarray(frequency)
    terms = linear_terms(parameters, vtune)
    winding = 1 / (parameters["r"] + 1j * omega * parameters["l"])
    coupling = terms["gc"] + 1j * omega * terms["cc"]
    return 1j * omega * capacitance + terms["g"] + winding - 1j * coupling


def steady_frequency(parameters, vtune, amplitude):
    """Frequency at which the forward rotation's susceptance vanishes at a loop amplitude."""
    capacitance = describing_capacitance(parameters, vtune, amplitude)
    low, high = 2e9, 30e9
    if np.sign(forward_admittance(parameters, vtune, capacitance, low).imag) == \
       np.sign(forward_admittance(parameters, vtune, capacitance, high).imag):
        raise measure.MeasureError("the model's tank has no resonance between 2 and 30 GHz")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if np.sign(forward_admittance(parameters, vtune, capacitance, middle).imag) == \
           np.sign(forward_admittance(parameters, vtune, capacitance, low).imag):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), forward_admittance(parameters, vtune, capacitance, 0.5 * (low + high)).real


def limiting(conductance, amplitude):
    """Cubic coefficient that balances a net negative conductance at a loop amplitude.

    The cubic term g3 v^3 adds 3/4 g3 A^2 to the fundamental conductance.
    """
    if amplitude <= 0:
        raise measure.MeasureError("the loop amplitude must be positive")
    if conductance >= 0:
        raise measure.MeasureError(f"the forward rotation has no excess gain ({conductance * 1e3:.3g} mS)")
    return -4 * conductance / (3 * amplitude ** 2)


def model_card(name, parameters):
    keys = sorted(parameters)
    return f".model {name} mudqvco " + " ".join(f"{key}={parameters[key]:.6g}" for key in keys)
