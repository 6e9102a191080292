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

# Fit levels of Vtune as fractions of vdd, close together across the tuning capacitor step
FIT_LEVELS = (-0.33, -0.08, 0.17, 0.33, 0.42, 0.46, 0.5, 0.54, 0.58, 0.625, 0.71, 0.83, 1.08, 1.42)
MIDDLE = FIT_LEVELS.index(0.5)

# Tuning capacitor swing per volt on its tank net
# The 0.78 pF coupling capacitor meets the MOS capacitor at mid-step (55 to 220 fF).
TUNING_DIVIDER = 0.85

# Transistor run, as the function bench
RUN_STOP = 10e-9
WINDOW = (6e-9, 10e-9)

# Model run
MODEL_STOP = 40e-9
MODEL_WINDOW = 4e-9
OUTPUT_OHM = 10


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
    body = f".include {ROOT / 'benches/kicks.spice'}\n.param kick = 1\nvtune_src vtune_drive 0 {vtune:.6f}"
    control = "\n".join([
        "save v(xdut.vgb) v(replica_gate) v(iref) i(vsupply)",
        f"tran 2p {RUN_STOP:g} 0 2p",
        "wrdata first.txt v(xdut.vgb) v(replica_gate) v(iref) i(vsupply)",
        "meas tran vgb_start find v(xdut.vgb) at=0",
        f"meas tran gate_window avg v(replica_gate) from={WINDOW[0]:g} to={WINDOW[1]:g}",
        "let preset = 2 * vgb_start - gate_window",
        "alterparam vgb_preset = $&preset", "alterparam preset_on = 1", "reset",
        f"save {outputs} {nets} v(xdut.vgb) v(replica_gate)",
        f"tran 2p {RUN_STOP:g} 0 2p",
        f"wrdata transistor.txt {outputs} {nets} v(xdut.vgb) v(replica_gate)"])
    return deck("mudqvco model agreement, transistors", environment, top_level(), body, control)


def fit_deck(environment, number, vtune, bias, buffer=False):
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
    control = [f"alterparam vgb_preset = {bias['vgb']:.6f}", "alterparam preset_on = 1", "reset"]
    for column, port in enumerate(modelfit.PORTS):
        control += [f"alter vdrive_{port} acmag = 1",
                    f"ac lin 3 {modelfit.FIT_FREQUENCY * 0.95:g} {modelfit.FIT_FREQUENCY * 1.05:g}",
                    f"wrdata fit_{number}_{column}.txt {probe}", f"alter vdrive_{port} acmag = 0"]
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

    # Mean levels of the tank nets and of the tuning gates over the window
    # The fit holds vgb at the gates' mean level, since its gates sit at vgb in small signal.
    span = t[window][-1] - t[window][0]
    for port in modelfit.PORTS:
        trace = figures.vector(waves, f"v(xdut.{port})")
        result[port] = float(np.trapezoid(trace[window], t[window]) / span)
    gate = figures.vector(waves, figures.GATE)
    result["vgb"] = float(np.trapezoid(gate[window], t[window]) / span)

    # Loop amplitude across the I windings
    net = {port: figures.vector(waves, f"v(xdut.{port})") for port in modelfit.PORTS}
    loop = net["d_ip"] - net["g_ip"] + net["g_in"] - net["d_in"]
    result["amplitude"] = measure.peak_to_peak(t, loop, WINDOW[0]) / 2

    # Operating point of the first run
    first = measure.load_waves(folder / "first.txt")
    result["idd"] = -float(figures.vector(first, "i(vsupply)")[0])
    result["v_iref"] = float(figures.vector(first, "v(iref)")[0])
    result["gate_offset"] = result["vgb"] - float(figures.vector(first, "v(xdut.vgb)")[0])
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


# Fit

def fit(folder, bias, tank, vdd):
    levels = np.array(FIT_LEVELS) * vdd
    loops, capacitance, terms = [], [], {"g": [], "gc": [], "cc": []}
    omega = 2 * np.pi * modelfit.FIT_FREQUENCY
    for number in range(len(levels)):
        loop, voltages = modelfit.loop_admittance(modelfit.load_admittance(folder, f"fit_{number}_"))
        loops.append(voltages)
        own = (loop[0, 0] + loop[1, 1]) / 2
        link = (loop[0, 1] - loop[1, 0]) / 2
        capacitance.append(own.imag / omega)
        terms["g"].append(own.real)
        terms["gc"].append(link.real)
        terms["cc"].append(link.imag / omega)
        print(f"Vtune {levels[number]:6.3f} V: C {own.imag / omega * 1e15:7.2f} fF, G {own.real * 1e3:7.3f} mS, "
              f"link {link.real * 1e3:7.3f} mS {link.imag / omega * 1e15:7.2f} fF")

    parameters, error = modelfit.fit_step(levels, capacitance)
    print(f"tuning step fit within {error * 100:.2f}% of the mean capacitance")
    if error > modelfit.STEP_TOLERANCE:
        raise measure.MeasureError(f"the tuning step fit is off by {error * 100:.1f}%")

    # Conductance and link against the step's filled fraction
    fraction = modelfit.filled(levels, parameters["v_step"], parameters["w_step"])
    basis = np.stack([1 - fraction, fraction], axis=1)
    for name, values in terms.items():
        (low, high), *_ = np.linalg.lstsq(basis, np.array(values), rcond=None)
        parameters[f"{name}_low"], parameters[f"{name}_high"] = low, high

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
          + f" V, vgb {bias['vgb']:.4f} V, loop amplitude {bias['amplitude']:.3f} V")

    # Fit the blocks at the transistor run's bias
    levels = np.array(FIT_LEVELS) * vdd
    jobs = [(f"fit_{number}", fit_deck(environment, number, level, bias, number == MIDDLE))
            for number, level in enumerate(levels)]
    print(f"running {len(jobs)} fit decks, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda job: pnoise.simulate(folder, *job), jobs))
    parameters, predicted = fit(folder, bias, pnoise.tank_parameters(), vdd)
    card = modelfit.model_card("fitted", parameters)
    (folder / "model_card.spice").write_text(card + "\n")

    # Run the model at mid-tune
    pnoise.simulate(folder, "model", model_deck(osdi, card, vdd, vdd / 2))
    model = model_figures(folder / "model.txt")

    # The fit holds vgb where the transistor run has it, so its offset is printed, not judged
    for name, value in [("gate_offset_mv", bias["gate_offset"] * 1e3),
                        ("f_transistor_ghz", bias["f"] / 1e9), ("f_model_ghz", model["f"] / 1e9),
                        ("f_predicted_ghz", predicted / 1e9),
                        ("f_error_pct", abs(model["f"] / bias["f"] - 1) * 100),
                        ("lead_transistor_deg", bias["lead"]), ("lead_model_deg", model["lead"])]:
        if value is not None:
            print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"model failed: {error}")
