#!/usr/bin/env python3
# Model fit and agreement at mid-tune

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import pnoise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARALLEL = 3

# Fit levels of Vtune as fractions of vdd, 1/32 of vdd apart across the three tuning steps
FIT_LEVELS = (-0.33, -0.08, 0.1, 0.2, *(0.25 + step / 32 for step in range(29)), 1.25, 1.42)
MIDDLE = FIT_LEVELS.index(0.5)

# Tuning capacitor swing per volt on its tank net
# A slice's 0.35 pF coupling capacitor meets its MOS capacitor at mid-step (24 to 98 fF).
TUNING_DIVIDER = 0.85

# Gate bias nets and their replicas in the benches
GATE_NETS = tuple(f"v(xdut.vgb{level})" for level in modelfit.GATE_LEVELS)
REPLICAS = tuple(f"v(replica_gate{level})" for level in modelfit.GATE_LEVELS)

# Transistor run, as the function bench
RUN_STOP = 10e-9
WINDOW = (6e-9, 10e-9)

# Model run
MODEL_STOP = 40e-9
MODEL_WINDOW = 4e-9
OUTPUT_OHM = 10
SETTLED_PCT = 0.05


# Decks

def top_level(cut=False):
    """The top level, with the windings moved to nets of their own when cut."""
    text = pnoise.top_level((ROOT / "design/mudqvco.spice").read_text(), "")
    if not cut:
        return text
    lines = []
    for line in text.splitlines():
        if line.lower().startswith("xtank_"):
            line = " ".join(f"{word}_winding" if word in modelfit.PORTS else word for word in line.split())
        lines.append(line)
    return "\n".join(lines)


def deck(title, environment, text, body, control):
    return (f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n{text}\n"
            f".include {ROOT / 'benches/harness.spice'}\n.include {ROOT / 'benches/preset.spice'}\n"
            f".include {ROOT / 'benches/gate_replica.spice'}\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def transistor_deck(environment, vtune):
    # Run twice, the second from the gate bias preset of the function bench
    nets = " ".join(f"v(xdut.{port})" for port in modelfit.PORTS)
    outputs = "v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)"
    gates = " ".join(GATE_NETS + REPLICAS)
    body = f".include {ROOT / 'benches/kicks.spice'}\n.param kick = 1\nvtune_src vtune_drive 0 {vtune:.6f}"
    control = [f"save {nets} {gates} v(iref) i(vsupply)",
               f"tran 2p {RUN_STOP:g} 0 2p",
               f"wrdata first.txt {nets} {gates} v(iref) i(vsupply)"]

    # Hold each level below its string level by its own gates' start-up move
    for level, net, replica in zip(modelfit.GATE_LEVELS, GATE_NETS, REPLICAS):
        control += [f"meas tran level_start{level} find {net} at=0",
                    f"meas tran gate_window{level} avg {replica} from={WINDOW[0]:g} to={WINDOW[1]:g}",
                    f"let preset{level} = 2 * level_start{level} - gate_window{level}",
                    f"alterparam vgb{level}_preset = $&preset{level}"]
    control += ["alterparam preset_on = 1", "reset",
                f"save {outputs} {nets} {gates}",
                f"tran 2p {RUN_STOP:g} 0 2p",
                f"wrdata transistor.txt {outputs} {nets} {gates}"]
    return deck("mudqvco model agreement, transistors", environment, top_level(), body, "\n".join(control))


def fit_deck(environment, label, vtune, bias, buffer=False):
    # Cut the windings, hold each tank net at its level in the transistor run
    # through 1 mH, and drive it through 1 mF, so that the drives see the core alone
    lines = [f"vtune_src vtune_drive 0 {vtune:.6f}", ".options itl1=500"]
    for port in modelfit.PORTS:
        lines += [f"vlevel_{port} level_{port} 0 {bias[port]:.6f}",
                  f"lfeed_{port} level_{port} xdut.{port} 1m",
                  f"rfloat_{port} xdut.{port}_winding 0 1g",
                  f"cdrive_{port} xdut.{port} drive_{port} 1m",
                  f"vdrive_{port} drive_{port} 0 dc 0 ac 0"]
    probe = " ".join(f"i(vdrive_{port})" for port in modelfit.PORTS)
    control = [f"alterparam vgb{level}_preset = {bias[f'vgb{level}']:.6f}" for level in modelfit.GATE_LEVELS]
    control += ["alterparam preset_on = 1", "reset"]
    for column, port in enumerate(modelfit.PORTS):
        control += [f"alter vdrive_{port} acmag = 1",
                    f"ac lin 3 {modelfit.FIT_FREQUENCY * 0.95:g} {modelfit.FIT_FREQUENCY * 1.05:g}",
                    f"wrdata fit_{label}_{column}.txt {probe}", f"alter vdrive_{port} acmag = 0"]
    if buffer:
        # Read the buffer's operating point and its gain from the drain nets
        control += [f"dc vtune_src {vtune:.6f} {vtune + 1e-4:.6f} 1e-4",
                    "wrdata buffer_op.txt v(out_i0_p) v(out_i0_n) v(vdd)",
                    "alter vdrive_d_ip acmag = 1", f"ac lin 3 {modelfit.FIT_FREQUENCY * 0.95:g} {modelfit.FIT_FREQUENCY * 1.05:g}",
                    "wrdata buffer_ac.txt v(out_i0_p) v(out_i0_n) v(xdut.d_ip) v(xdut.d_in)"]
    return deck(f"mudqvco model fit, Vtune {vtune:.3f} V", environment, top_level(cut=True),
                "\n".join(lines), "\n".join(control))


def model_deck(osdi, card, vdd, vtune):
    outputs = "out_i0_p out_i0_n out_i1_p out_i1_n out_q0_p out_q0_n out_q1_p out_q1_n"
    return (f"mudqvco model run\nvsupply vdd 0 {vdd}\niref vdd iref 100u\nvtune_src vtune 0 {vtune:.6f}\n"
            f"nmodel vdd 0 iref vtune {outputs} fitted\n{card}\n"
            + "".join(f"cload_{name} {name} 0 50f\n" for name in outputs.split())
            + f".control\npre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 2p {MODEL_STOP:g} 0 2p\nwrdata model.txt v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)\n"
            ".endc\n.end\n")


# Measurements

def transistor_figures(folder):
    waves = measure.load_waves(folder / "transistor.txt")
    t = waves["time"]
    window = (t >= WINDOW[0]) & (t <= WINDOW[1])
    i_diff, q_diff = figures.differential(waves, "i0"), figures.differential(waves, "q0")
    try:
        result = {"f": measure.frequency(t, i_diff, WINDOW[0]), "lead": measure.lead_deg(t, i_diff, q_diff, WINDOW[0])}
    except measure.MeasureError as problem:
        # I and Q that fail to lock still have a mean frequency, which the row compares
        print(f"I and Q not locked ({problem}): f from the mean rate of I's rising crossings, no lead")
        result = {"f": mean_rate(t, i_diff, WINDOW[0]), "lead": None}

    # Mean levels of the tank nets and of each level's tuning gates over the window
    # The fit holds each level at its gates' mean, since its gates sit at their level in small signal.
    span = t[window][-1] - t[window][0]
    for port in modelfit.PORTS:
        trace = figures.vector(waves, f"v(xdut.{port})")
        result[port] = float(np.trapezoid(trace[window], t[window]) / span)
    for level, replica in zip(modelfit.GATE_LEVELS, REPLICAS):
        gate = figures.vector(waves, replica)
        result[f"vgb{level}"] = float(np.trapezoid(gate[window], t[window]) / span)

    # Loop amplitude across the I windings
    # I and Q that fail to lock can leave the loop with no regular cycles, and its RMS then stands in.
    net = {port: figures.vector(waves, f"v(xdut.{port})") for port in modelfit.PORTS}
    loop = net["d_ip"] - net["g_ip"] + net["g_in"] - net["d_in"]
    try:
        result["amplitude"] = measure.peak_to_peak(t, loop, WINDOW[0]) / 2
    except measure.MeasureError as problem:
        if result["lead"] is not None:
            raise
        result["amplitude"] = float(np.sqrt(2) * np.std(loop[window]))
        print(f"loop cycles irregular ({problem}): amplitude from the loop's RMS")

    # Operating point of the first run, which is the core at rest
    first = measure.load_waves(folder / "first.txt")
    result["idd"] = -float(figures.vector(first, "i(vsupply)")[0])
    result["v_iref"] = float(figures.vector(first, "v(iref)")[0])
    result["rest"] = {port: float(figures.vector(first, f"v(xdut.{port})")[0]) for port in modelfit.PORTS}
    for level, net in zip(modelfit.GATE_LEVELS, GATE_NETS):
        result["rest"][f"vgb{level}"] = float(figures.vector(first, net)[0])
        result[f"gate_offset{level}"] = result[f"vgb{level}"] - result["rest"][f"vgb{level}"]
    return result


def mean_rate(t, v, start):
    edges = measure.crossings(t, v, start)
    if len(edges) < measure.MIN_CYCLES + 1:
        raise measure.MeasureError(f"{len(edges)} rising crossings after {start:g} s (not oscillating?)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def buffer_figures(folder):
    # A CML buffer with resistive loads swings at most twice its load drop at rest
    rest = measure.load_waves(folder / "buffer_op.txt")
    common = (figures.vector(rest, "v(out_i0_p)")[0] + figures.vector(rest, "v(out_i0_n)")[0]) / 2
    drop = figures.vector(rest, "v(vdd)")[0] - common
    if drop <= 0:
        raise measure.MeasureError("the buffer outputs sit at or above vdd")
    small = measure.load_waves(folder / "buffer_ac.txt")
    output = figures.vector(small, "v(out_i0_p)") - figures.vector(small, "v(out_i0_n)")
    drive = figures.vector(small, "v(xdut.d_ip)") - figures.vector(small, "v(xdut.d_in)")
    return {"out_cm": float(np.real(common)), "out_swing": float(np.real(2 * drop)),
            "gain": float(abs(output[1] / drive[1]))}


def model_figures(path):
    waves = measure.load_waves(path)
    t = waves["time"]
    start = t[-1] - MODEL_WINDOW
    i_diff = figures.vector(waves, "v(out_i0_p)") - figures.vector(waves, "v(out_i0_n)")
    q_diff = figures.vector(waves, "v(out_q0_p)") - figures.vector(waves, "v(out_q0_n)")
    return {"f": measure.frequency(t, i_diff, start), "lead": measure.lead_deg(t, i_diff, q_diff, start)}


def check_settled(path):
    """Fail when the model's frequency or output swing still moves between its last two windows."""
    waves = measure.load_waves(path)
    t = waves["time"]
    i_diff = figures.vector(waves, "v(out_i0_p)") - figures.vector(waves, "v(out_i0_n)")
    readings = []
    for start in (t[-1] - 2 * MODEL_WINDOW, t[-1] - MODEL_WINDOW):
        keep = t <= start + MODEL_WINDOW
        readings.append((measure.frequency(t[keep], i_diff[keep], start),
                         measure.peak_to_peak(t[keep], i_diff[keep], start)))
    (f_before, swing_before), (f_after, swing_after) = readings
    drift = max(abs(f_after / f_before - 1), abs(swing_after / swing_before - 1)) * 100
    print(f"model: {f_before / 1e9:.4f} then {f_after / 1e9:.4f} GHz, swing {swing_before:.4f} then {swing_after:.4f} V")
    if drift > SETTLED_PCT:
        raise measure.MeasureError(f"{path}: the model still moves by {drift:.2g}% between its last two windows")


# Fit

def loop_terms(loop):
    """Own admittance of the I and Q loops and the link between them, each the mean of the two.

    The forward rotation sees own + link times -j, so its conductance is own.real + link.imag.
    """
    return (loop[0, 0] + loop[1, 1]) / 2, (loop[0, 1] - loop[1, 0]) / 2


def fit(folder, bias, tank, vdd):
    levels = np.array(FIT_LEVELS) * vdd
    loops, capacitance, terms, forward = [], [], {"g": [], "gc": [], "cc": []}, []
    omega = 2 * np.pi * modelfit.FIT_FREQUENCY
    for number in range(len(levels)):
        loop, voltages = modelfit.loop_admittance(modelfit.load_admittance(folder, f"fit_{number}_"))
        loops.append(voltages)
        own, link = loop_terms(loop)
        forward.append(own.real + link.imag)
        capacitance.append(own.imag / omega)
        terms["g"].append(own.real)
        terms["gc"].append(link.real)
        terms["cc"].append(link.imag / omega)
        print(f"Vtune {levels[number]:6.3f} V: C {own.imag / omega * 1e15:7.2f} fF, G {own.real * 1e3:7.3f} mS, "
              f"link {link.real * 1e3:7.3f} mS {link.imag / omega * 1e15:7.2f} fF")

    gates = [bias[f"vgb{level}"] for level in modelfit.GATE_LEVELS]
    parameters, error = modelfit.fit_steps(levels, capacitance, gates)
    for level, gate in zip(modelfit.GATE_LEVELS, gates):
        print(f"step {level}: {parameters[f'c_step{level}'] * 1e15:.2f} fF at {parameters[f'v_step{level}']:.3f} V,"
              f" width {parameters[f'w_step{level}'] * 1e3:.1f} mV, {parameters[f'v_step{level}'] - gate:.3f} V"
              f" above its gates")
    print(f"tuning steps fit within {error * 100:.2f}% of the mean capacitance")
    if error > modelfit.STEP_TOLERANCE:
        raise measure.MeasureError(f"the tuning step fit is off by {error * 100:.1f}%")

    # Conductance and link against the filled fraction of the whole step
    fraction = modelfit.tuning_fraction(parameters, levels)
    basis = np.stack([1 - fraction, fraction], axis=1)
    for name, values in terms.items():
        (low, high), *_ = np.linalg.lstsq(basis, np.array(values), rcond=None)
        parameters[f"{name}_low"], parameters[f"{name}_high"] = low, high

    # Move the conductance to the core's excess gain at rest
    # The class-C core limits through its bias shift, which at some corners (ss_cold) leaves
    # the core at its oscillating bias with no small-signal excess gain. The cubic limit then
    # takes the model from the gain at rest to none at the loop amplitude.
    loop, _ = modelfit.loop_admittance(modelfit.load_admittance(folder, "fit_rest_"))
    own, link = loop_terms(loop)
    rest = own.real + link.imag
    shift = rest - forward[MIDDLE]
    parameters["g_low"] += shift
    parameters["g_high"] += shift
    print(f"forward conductance of the core at mid-tune: {forward[MIDDLE] * 1e3:.3f} mS oscillating,"
          f" {rest * 1e3:.3f} mS at rest")

    # Swing of the tuning capacitors per volt of loop swing, at mid-tune
    voltages = loops[MIDDLE]
    gate = abs(voltages[modelfit.INDEX["g_ip"]])
    drain = abs(voltages[modelfit.INDEX["d_ip"]])
    parameters.update({"swing_gate": TUNING_DIVIDER * gate, "swing_drain": TUNING_DIVIDER * drain,
                       "share_gate": gate ** 2 / (gate ** 2 + drain ** 2)})
    parameters["l"], parameters["r"] = modelfit.winding_loop(tank)

    # Buffers see the drain nets, 2 |v(d_ip)| per volt of loop swing
    # The gain is read into the 50 fF loads at 8 GHz, so the model's outputs are stiff.
    buffer = buffer_figures(folder)
    parameters.update({"out_cm": buffer["out_cm"], "out_gain": 2 * drain * buffer["gain"], "out_r": OUTPUT_OHM,
                       "out_swing": buffer["out_swing"], "idd": bias["idd"],
                       "r_iref": bias["v_iref"] / 100e-6})

    # Limit at the loop amplitude of the transistor run
    middle = vdd / 2
    frequency, conductance = modelfit.steady_frequency(parameters, middle, bias["amplitude"])
    parameters["g3"] = modelfit.limiting(conductance, bias["amplitude"])
    print(f"forward rotation at {bias['amplitude']:.3f} V loop amplitude: {frequency / 1e9:.4f} GHz, "
          f"net conductance {conductance * 1e3:.3f} mS")
    return parameters, frequency


# Running

def compile_model(folder):
    osdi = folder / "mudqvco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/mudqvco.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise measure.MeasureError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    vdd = float(os.environ["SIGNOFF_VDD"])
    pnoise.spice_init(folder)
    osdi = compile_model(folder)

    # Run the whole circuit at mid-tune
    pnoise.simulate(folder, "transistor", transistor_deck(environment, vdd / 2))
    bias = transistor_figures(folder)
    print("tank levels " + ", ".join(f"{port} {bias[port]:.4f}" for port in modelfit.PORTS)
          + " V, gates " + ", ".join(f"{bias[f'vgb{level}']:.4f}" for level in modelfit.GATE_LEVELS)
          + f" V, loop amplitude {bias['amplitude']:.3f} V")

    # Fit the blocks at the transistor run's bias
    levels = np.array(FIT_LEVELS) * vdd
    jobs = [(f"fit_{number}", fit_deck(environment, number, level, bias, number == MIDDLE))
            for number, level in enumerate(levels)]
    jobs.append(("fit_rest", fit_deck(environment, "rest", vdd / 2, bias["rest"])))
    print(f"running {len(jobs)} fit decks, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda job: pnoise.simulate(folder, *job), jobs))
    parameters, predicted = fit(folder, bias, pnoise.tank_parameters(), vdd)
    card = modelfit.model_card("fitted", parameters)
    (folder / "model_card.spice").write_text(card + "\n")

    # Start the model in the forward rotation at the transistor run's amplitude
    # The run then settles within its 40 ns at every corner, whatever the excess gain.
    kick = modelfit.start_kick(parameters, vdd / 2, bias["amplitude"])
    start = (f" kick={kick:.6g} kick_q={kick:.6g} kick_q_delay={0.25 / predicted:.6g}"
             f" kick_time={modelfit.KICK_TIME:g}")

    # Run the model at mid-tune
    pnoise.simulate(folder, "model", model_deck(osdi, card + start, vdd, vdd / 2))
    check_settled(folder / "model.txt")
    model = model_figures(folder / "model.txt")

    # The fit holds each level where the transistor run has its gates, so their offsets are printed, not judged
    printed = [(f"gate_offset{level}_mv", bias[f"gate_offset{level}"] * 1e3) for level in modelfit.GATE_LEVELS]
    printed += [("f_transistor_ghz", bias["f"] / 1e9), ("f_model_ghz", model["f"] / 1e9),
                ("f_predicted_ghz", predicted / 1e9), ("f_error_pct", abs(model["f"] / bias["f"] - 1) * 100),
                ("lead_transistor_deg", bias["lead"]), ("lead_model_deg", model["lead"])]
    for name, value in printed:
        if value is not None:
            print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"model failed: {error}")
