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

# Gate bias levels of the tuning capacitors, one C-V step each
GATE_LEVELS = (1, 2, 3)

# Tuning steps, first a common offset from the gate levels and a common width on a
# grid, in V, then each step's own centre and width by least squares
STEP_OFFSETS = np.arange(-0.5, 1.5, 0.01)
STEP_WIDTHS = np.arange(0.01, 0.3, 0.01)
STEP_TOLERANCE = 0.02
REFINE_ITERATIONS = 200

# Widths that still make a step, in V
WIDTH_LIMITS = (0.005, 0.5)

# Describing function samples over half a cycle
PHASE_POINTS = 181

# Width of the model's start-up pulses, its kick_time, in s
KICK_TIME = 10e-12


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


def fit_steps(levels, capacitance, gates):
    """Fit c_fixed + c_slope v + the sum over k of c_stepk (1 + tanh((v - v_stepk) / w_stepk)) / 2.

    Step k belongs to gate level k (gates in V, ascending). Returns the parameters and
    the largest error as a fraction of the mean.
    """
    levels, capacitance, gates = (np.asarray(values, float) for values in (levels, capacitance, gates))
    if len(levels) < 4 * len(GATE_LEVELS) or len(levels) != len(capacitance) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError(f"the step fit needs at least {4 * len(GATE_LEVELS)} ascending levels")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise measure.MeasureError("the step fit needs positive finite capacitances")
    if len(gates) != len(GATE_LEVELS) or not np.all(np.isfinite(gates)) or np.any(np.diff(gates) <= 0):
        raise measure.MeasureError(f"the step fit needs {len(GATE_LEVELS)} ascending gate levels")
    scale = np.mean(capacitance)
    target = capacitance / scale

    # Start from every step a common offset above its gate level, with a common width
    best = None
    for offset in STEP_OFFSETS:
        centres = gates + offset
        if centres[0] <= levels[0] or centres[-1] >= levels[-1]:
            continue
        for width in STEP_WIDTHS:
            widths = np.full(len(gates), width)
            error = np.sum(step_residual(levels, target, centres, widths) ** 2)
            if best is None or error < best[0]:
                best = (error, centres, widths)
    if best is None:
        raise measure.MeasureError("the gate levels leave no room for the steps inside the sweep")

    # Free each step's centre and width
    centres, widths = refine_steps(levels, target, best[1], best[2])
    if np.any(np.diff(centres) <= 0) or centres[0] <= levels[0] or centres[-1] >= levels[-1]:
        raise measure.MeasureError("the fitted steps leave the sweep or their gate levels' order")
    if np.any(widths < WIDTH_LIMITS[0]) or np.any(widths > WIDTH_LIMITS[1]):
        listed = ", ".join(f"{1e3 * width:.1f}" for width in widths)
        raise measure.MeasureError(f"the fitted steps are {listed} mV wide, outside {1e3 * WIDTH_LIMITS[0]:.0f}"
                                   f" to {1e3 * WIDTH_LIMITS[1]:.0f} mV")
    weights = step_weights(levels, target, centres, widths) * scale
    if np.any(weights[2:] <= 0):
        raise measure.MeasureError("the tuning capacitance does not rise across each step")
    parameters = {"c_fixed": float(weights[0]), "c_slope": float(weights[1])}
    for level, step, centre, width in zip(GATE_LEVELS, weights[2:], centres, widths):
        parameters.update({f"c_step{level}": float(step), f"v_step{level}": float(centre),
                           f"w_step{level}": float(width)})
    error = np.max(np.abs(step_residual(levels, target, centres, widths))) / np.mean(target)
    return parameters, float(error)


def step_basis(levels, centres, widths):
    return np.stack([np.ones_like(levels), levels] + [filled(levels, centre, width)
                                                     for centre, width in zip(centres, widths)], axis=1)


def step_weights(levels, target, centres, widths):
    weights, *_ = np.linalg.lstsq(step_basis(levels, centres, widths), target, rcond=None)
    return weights


def step_residual(levels, target, centres, widths):
    """Misfit of the best linear weights for given step centres and widths."""
    basis = step_basis(levels, centres, widths)
    return basis @ step_weights(levels, target, centres, widths) - target


def refine_steps(levels, target, centres, widths):
    """Levenberg-Marquardt on the centres and the logarithms of the widths."""
    count = len(centres)

    def residual(point):
        return step_residual(levels, target, point[:count], np.exp(point[count:]))

    point = np.concatenate([centres, np.log(widths)])
    value = residual(point)
    damping, delta = 1e-3, 1e-7
    for _ in range(REFINE_ITERATIONS):
        jacobian = np.empty((len(value), len(point)))
        for column in range(len(point)):
            moved = point.copy()
            moved[column] += delta
            jacobian[:, column] = (residual(moved) - value) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ value
        improved = False
        while damping < 1e12:
            change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = point + change
            trial_value = residual(trial)
            if np.sum(trial_value ** 2) < np.sum(value ** 2):
                point, value, damping, improved = trial, trial_value, damping / 3, True
                break
            damping *= 3
        if not improved or np.max(np.abs(change)) < 1e-9:
            break
    return point[:count], np.exp(point[count:])


def filled(x, centre, width):
    return 0.5 * (1 + np.tanh((np.asarray(x) - centre) / width))


def tuning_capacitance(parameters, x):
    """Capacitance of the tuning steps at the capacitors' own voltage x, in F."""
    return sum(parameters[f"c_step{level}"] * filled(x, parameters[f"v_step{level}"], parameters[f"w_step{level}"])
               for level in GATE_LEVELS)


def tuning_fraction(parameters, x):
    """Filled fraction of the whole tuning step, small signal."""
    total = sum(parameters[f"c_step{level}"] for level in GATE_LEVELS)
    if not total > 0:
        raise measure.MeasureError("the tuning steps add up to no capacitance")
    return tuning_capacitance(parameters, x) / total


def describing_capacitance(parameters, vtune, amplitude):
    """Fundamental capacitance of the model's tank at a loop amplitude, in F."""
    theta = np.linspace(0, math.pi, PHASE_POINTS)
    weight = np.sin(theta) ** 2
    tuned = 0.0
    for swing, share in ((parameters["swing_gate"], parameters["share_gate"]),
                         (parameters["swing_drain"], 1 - parameters["share_gate"])):
        # Both halves of the oscillator swing in opposite directions
        x = swing * amplitude * np.cos(theta)
        halves = 0.5 * (tuning_capacitance(parameters, vtune - x) + tuning_capacitance(parameters, vtune + x))
        tuned += share * np.trapezoid(halves * weight, theta) * 2 / math.pi
    return parameters["c_fixed"] + parameters["c_slope"] * vtune + tuned


def linear_terms(parameters, vtune):
    fraction = tuning_fraction(parameters, vtune)
    return {name: parameters[f"{name}_low"] + (parameters[f"{name}_high"] - parameters[f"{name}_low"]) * fraction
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


def start_kick(parameters, vtune, amplitude):
    """Peak of the Gaussian current pulse that leaves the model's tank at a loop amplitude, in A.

    The pulse is short against a period, so its whole charge lands on the tank capacitance.
    """
    if amplitude <= 0:
        raise measure.MeasureError("the loop amplitude must be positive")
    return amplitude * describing_capacitance(parameters, vtune, amplitude) / (KICK_TIME * math.sqrt(math.pi))


def model_card(name, parameters):
    keys = sorted(parameters)
    return f".model {name} mudqvco " + " ".join(f"{key}={parameters[key]:.6g}" for key in keys)
