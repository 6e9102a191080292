#!/usr/bin/env python3
# Phase-noise estimate at mid-tune

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OFFSET = 1e6
STOP = 8e-9
WINDOW = 3e-9
TUNE_STEP = 25e-3
PARALLEL = 3

# Pushes as node, return node and wanted move in V, the current sized from the node's DC resistance.
# An inner push draws its current back out of the resistor's far end, so that only its own gate moves.
PUSHES = {"vgb_push": ("xdut.vgb", "0", 20e-3), "nbias_push": ("xdut.nbias", "0", 20e-3)}
CELL = "xdut.xcore.xcell_ip"
INNER_PUSHES = {"gate": (f"{CELL}.gate_var", "xdut.vgb", 40e-3),
                "drain": (f"{CELL}.drain_var", "xdut.vgb", 40e-3),
                "tail": (f"{CELL}.tail_gate", "xdut.nbias", 40e-3)}
INNER_RESISTORS = {"gate": "xrg", "drain": "xrd", "tail": "xrtail"}
SCHEMATIC_CELLS = ["qvco_core", "tail_mirror", "varactor_bias", "cml_buffer"]
IMPEDANCE_HZ = 10

# Forward rotation, I leading Q, around the ring I+, Q-, I-, Q+
PHASES = {"ip": 0, "qp": -90, "in": 180, "qn": 90}
TANK_NETS = [f"{side}_{cell}" for side in "dg" for cell in PHASES]

# Tuning gates of the extracted core under the merged netlist's net names
# The merged netlist keeps Magic's names for the cells' inner nets, so the gate resistors' line takes
# its pushes and transimpedances on the extracted core itself. That needs no scaling from the
# schematic core, and its push runs share the start-up preset of the other extracted runs.
SIDES = {"gate": "gate_var", "drain": "drain_var"}
TUNING_GATES = {f"{cell}_{side}": f"xdut.xcore.xcell_{cell}_{net}" for cell in PHASES for side, net in SIDES.items()}
EXTRACTED_PUSHES = {f"extracted_{side}": (TUNING_GATES[f"ip_{side}"], "xdut.vgb", 40e-3) for side in SIDES}
PUSH_AGREEMENT = 0.1

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|too many iterations|no such command|is not a valid|"
                    r"^undefined parameter|unable to open|too (few|many) parameters", re.I | re.M)
FLICKER = re.compile(r"flicker|1/f|1overf", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1)


def tank_parameters(path=ROOT / "design/transformer.spice"):
    line = re.search(r"^\.subckt transformer .*params:(.*)$", Path(path).read_text(), re.M | re.I)
    if not line:
        raise measure.MeasureError(f"{path}: no params on the transformer line")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[1]))
    try:
        tank = {name: spice_number(values[name]) for name in ("l", "k", "q", "f")}
    except KeyError as error:
        raise measure.MeasureError(f"{path}: no parameter {error}") from None

    # Same series loss as the winding resistors of the model
    tank["r"] = 2 * math.pi * tank["f"] * tank["l"] * (1 + tank["k"]) / tank["q"]
    return tank


# Deck building

def top_level(text, sides):
    # Move the core's tank ports on the given sides to nets of their own
    text = re.sub(r"\n\+", " ", text)
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    rows = [number for number, line in enumerate(lines) if line.lower().startswith("xcore ")]
    if len(rows) != 1:
        raise measure.MeasureError("design/mudqvco.spice: expected one xcore line")
    words = lines[rows[0]].split()
    for net in TANK_NETS:
        others = sum(line.split().count(net) for number, line in enumerate(lines) if number != rows[0])
        if words.count(net) != 1 or others == 0:
            raise measure.MeasureError(f"design/mudqvco.spice: {net} is not one xcore port with a winding on it")
        if net[0] in sides:
            words[words.index(net)] = f"{net}_core"
    lines[rows[0]] = " ".join(words)
    return f".include {ROOT / 'design/transformer.spice'}\n" + "\n".join(lines)


def port_sources(sides, injected=False):
    # Join each moved port to its tank net through 0 V, or through the injection pair at a d cut
    lines = []
    for cell, phase in PHASES.items():
        for side in sides:
            net = f"xdut.{side}_{cell}"
            if injected and side == "d":
                lines += [f"vinject_{cell} {net}_core {net} dc 0 ac 0 {phase}",
                          f"iinject_{cell} 0 {net}_core dc 0 ac 0 {phase}"]
            else:
                lines.append(f"vport_{side}_{cell} {net}_core {net} 0")
    return "\n".join(lines)


def environments(header, netlist):
    """The extracted run's cells, and the schematic core with the same blocks around it."""
    return ({"header": Path(header), "cells": [Path(netlist)]},
            {"header": Path(header), "cells": [ROOT / f"design/{cell}.spice" for cell in SCHEMATIC_CELLS]})


def deck(title, environment, body, control, sides=""):
    top = top_level((ROOT / "design/mudqvco.spice").read_text(), sides)
    cells = "".join(f".include {path}\n" for path in environment["cells"])
    return (f"{title}\n.include {environment['header']}\n{cells}"
            f"{top}\n.include {ROOT / 'benches/harness.spice'}\n"
            f".include {ROOT / 'benches/kicks.spice'}\n.include {ROOT / 'benches/preset.spice'}\n"
            f".include {ROOT / 'benches/gate_replica.spice'}\n"
            f".param kick = 1\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def transient(environment, name, vtune, move=None, push=None, probes=(), power=False):
    """One run at vtune, with an optional DC push given as (node, return node, A).

    Without move it is the first run, which shows vgb's start-up move. With it, vgb is
    held that much below its own operating point until t = 0, as in the function bench.
    """
    # Give only the power run its port sources, since they slow the operating point up to tenfold
    sides = "dg" if power else ""
    nodes = " ".join(f"v(xdut.g_{cell}) v(xdut.d_{cell})" for cell in PHASES)
    nodes += " v(xdut.vgb) v(replica_gate) v(xdut.tune) v(xdut.nbias)" + "".join(f" v({probe})" for probe in probes)
    nodes += "".join(f" i(vport_{side}_{cell})" for cell in PHASES for side in sides)
    body = [f"vtune_src vtune_drive 0 {vtune:.6f}", port_sources(sides)]
    if push:
        node, back, amps = push
        body.append(f"ipush {back} {node} dc {amps:.6g}")

    # Preset from this run's own operating point
    control = []
    if move is not None:
        control += ["op", f"let preset = v(xdut.vgb) - {move:.6g}", "alterparam vgb_preset = $&preset",
                    "alterparam preset_on = 1", "reset"]
    control += [f"save {nodes}", f"tran 2p {STOP:g} 0 2p", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {name}.txt {nodes}"]
    return deck(f"mudqvco phase noise, {name}", environment, "\n".join(body), "\n".join(control), sides)


def impedance_runs(pushes):
    # DC resistance of each pushed node against its return node, from 1 A at IMPEDANCE_HZ
    sources, control = [], []
    for name, (node, back, _) in pushes.items():
        sources.append(f"iprobe_{name} {back} {node} dc 0 ac 0")
        across = f"v({node})" if back == "0" else f"v({node}) - v({back})"
        control += [f"alter @iprobe_{name}[acmag] = 1", f"ac dec 2 {IMPEDANCE_HZ:g} {10 * IMPEDANCE_HZ:g}",
                    f"let across_{name} = {across}", f"wrdata impedance_{name}.txt across_{name}",
                    f"alter @iprobe_{name}[acmag] = 0"]
    return sources, control


def noise_runs(outputs):
    # Each noise run makes two plots, so the densities land in noise1, 3, 5 and on
    low = f"lin 3 {OFFSET * 0.99:g} {OFFSET * 1.01:g} 1"
    control = []
    for number, (name, output, sweep) in enumerate(outputs):
        control += [f"noise {output} vnoise_ref {sweep or low}", f"setplot noise{2 * number + 1}",
                    f"write noise_{name}.raw"]
    return control


def small_signal(environment, vtune):
    # Cut each winding at its d end and drive the four cuts in the forward rotation.
    # A winding is a series branch from d to g, so a second cut at g would break the same branch twice.
    # The links and the tail cross-coupling join port nets inside qvco_core and stay closed, so the
    # return ratio is that of the ring closing through its windings.
    sources = port_sources("d", injected=True)
    probes, impedances = impedance_runs(PUSHES)

    # Allow 500 DC iterations because the symmetric core's operating point often needs more than 100.
    # The noise runs need a source with an AC value, and vnoise_ref drives nothing.
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", sources, *probes,
                      "vnoise_ref noise_ref 0 dc 0 ac 1", ".options itl1=500"])

    def switch(source, value):
        return "\n".join(f"alter @{source}_{cell}[acmag] = {value}" for cell in PHASES)

    probe = "v(xdut.d_ip_core) v(xdut.d_ip) i(vinject_ip)"
    outputs = [("tune", "v(xdut.tune)", None), ("vgb", "v(xdut.vgb)", None), ("nbias", "v(xdut.nbias)", None),
               ("tank", "v(xdut.d_ip, xdut.d_in)", "lin 31 6.5e9 9.5e9 1")]
    control = "\n".join([
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames", *noise_runs(outputs), *impedances,
        switch("vinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_voltage.txt {probe}",
        switch("vinject", 0), switch("iinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_current.txt {probe}"])
    return deck("mudqvco phase noise, small signal", environment, body, control, "d")


def inner_small_signal(environment, vtune):
    # Noise and DC resistance of one cell's inner gates, on the schematic core with its ring closed
    probes, impedances = impedance_runs(INNER_PUSHES)
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", *probes,
                      "vnoise_ref noise_ref 0 dc 0 ac 1", ".options itl1=500"])
    outputs = [(name, f"v({node})", None) for name, (node, _, _) in INNER_PUSHES.items()]
    control = "\n".join(["set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
                         *noise_runs(outputs), *impedances])
    return deck("mudqvco phase noise, inner gates", environment, body, control)


def gate_small_signal(environment, vtune):
    # Noise at each tuning gate, and each gate resistor's noise current put across it as 1 A at 1 MHz,
    # on the extracted core with its ring closed. The current leaves vgb and enters the gate, as the
    # resistor's own noise current does, so it returns through vgb and moves the other gates too.
    probes, impedances = impedance_runs(EXTRACTED_PUSHES)
    sources = [f"itransfer_{name} xdut.vgb {node} dc 0 ac 0" for name, node in TUNING_GATES.items()]
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", *sources, *probes,
                      "vnoise_ref noise_ref 0 dc 0 ac 1", ".options itl1=500"])
    outputs = [(name, f"v({node})", None) for name, node in TUNING_GATES.items()]
    nodes = " ".join(f"v({node})" for node in [*TUNING_GATES.values(), "xdut.vgb", "xdut.tune"])
    transfers = []
    for name in TUNING_GATES:
        transfers += [f"alter @itransfer_{name}[acmag] = 1", f"ac lin 3 {OFFSET * 0.99:g} {OFFSET * 1.01:g}",
                      f"wrdata transfer_{name}.txt {nodes}", f"alter @itransfer_{name}[acmag] = 0"]
    control = "\n".join(["set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
                         *noise_runs(outputs), *impedances, *transfers])
    return deck("mudqvco phase noise, tuning gates", environment, body, control)


# Running ngspice

def spice_init(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise measure.MeasureError(f"ngspice failed in {name}: {reason}; see {folder / name}.log")
    print(f"{name}: done")
    return name


def run_jobs(folder, jobs):
    print(f"running {len(jobs)} ngspice jobs, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda job: simulate(folder, *job), jobs.items()))


# Reading results

def load_raw(path):
    """Plot name, vector names (in order, repeats kept) and real data of an ASCII rawfile."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        head = {key: value.strip() for key, _, value in (line.partition(":") for line in lines[:start])}
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        names = [lines[start + 1 + k].split("\t")[2] for k in range(count)]
        words = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        data = np.array(words, dtype=float).reshape(points, count)
    except (KeyError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: garbled rawfile ({error})") from None
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: NaN or infinite value")
    return head.get("Plotname"), names, data


def noise_parts(path, frequency):
    """Total, per-device and per-component output noise in V^2/Hz, interpolated at frequency.

    A device's own total is the entry that its components (name_...) follow. A component
    name that repeats within one device, as the PSP flicker terms do, is summed.
    """
    plot, names, data = load_raw(path)
    if plot != "Noise Spectral Density Curves" or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{path}: not a noise density plot")
    sweep = data[:, 0]
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= frequency <= sweep[-1]:
        raise measure.MeasureError(f"{path}: {frequency:.4g} Hz lies outside the sweep")
    row = [np.interp(frequency, sweep, column ** 2) for column in data.T]

    devices, components, device = {}, {}, None
    for j, name in enumerate(names[:-1]):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            device = None
        elif device and name.startswith(f"onoise_{device}_"):
            component = name[len(device) + 8:]
            components[device][component] = components[device].get(component, 0.0) + row[j]
        elif names[j + 1].startswith(name + "_"):
            device = name[7:]
            devices[device], components[device] = row[j], {}
        else:
            device = None
    total = row[names.index("onoise_spectrum")]
    if abs(sum(devices.values()) / total - 1) > 0.01:
        raise measure.MeasureError(f"{path}: device densities do not add up to the total")
    return total, devices, components


def noise_densities(path, frequency):
    """Total and per-device output noise in V^2/Hz, interpolated at frequency."""
    total, devices, _ = noise_parts(path, frequency)
    return total, devices


def part(devices, pattern):
    return sum(value for name, value in devices.items() if re.fullmatch(pattern, name))


def within(name, place):
    """Whether a noise device name lies in a place such as xdut.xcore."""
    return re.fullmatch(rf"\w+\.{re.escape(place)}\..*", name) is not None


def flicker(components, name):
    return sum(value for component, value in components.get(name, {}).items() if FLICKER.search(component))


def gate_resistors(netlist):
    """Instance name of each tuning gate's resistor to vgb in the extracted core, by gate."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text()).lower()
    body = re.search(r"^\.subckt qvco_core\b.*?^\.ends\b", text, flags=re.M | re.S)
    if not body:
        raise measure.MeasureError(f"{netlist}: no qvco_core subcircuit")
    found = {}
    for line in body[0].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 5 and words[0].startswith("x") and words[-1] == "rhigh":
            found.setdefault(frozenset(words[1:3]), []).append(words[0])

    # Find exactly one resistor between vgb and each gate
    resistors = {}
    for name, node in TUNING_GATES.items():
        instances = found.get(frozenset(["vgb", node.split(".")[-1]]), [])
        if len(instances) != 1:
            raise measure.MeasureError(f"{netlist}: {len(instances)} rhigh between vgb and {node}, expected one")
        resistors[name] = instances[0]
    return resistors


def transfers(folder):
    """Transimpedance in ohm at OFFSET from each gate resistor's noise current to every tuning gate, vgb and tune."""
    nodes = [*TUNING_GATES.values(), "xdut.vgb", "xdut.tune"]
    table = {}
    for name in TUNING_GATES:
        path = folder / f"transfer_{name}.txt"
        waves = measure.load_waves(path)
        sweep = np.real(column(waves, "frequency", path))
        if len(sweep) < 2 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= OFFSET <= sweep[-1]:
            raise measure.MeasureError(f"{path}: {OFFSET:.4g} Hz lies outside the sweep")
        table[name] = {}
        for node in nodes:
            values = column(waves, f"v({node})", path)
            if not np.iscomplexobj(values):
                raise measure.MeasureError(f"{path}: v({node}) is not an .ac vector")
            table[name][node] = complex(np.interp(OFFSET, sweep, values.real), np.interp(OFFSET, sweep, values.imag))
    return table


def column(waves, name, path):
    if name not in waves:
        raise measure.MeasureError(f"{path}: no vector {name}")
    return waves[name]


def settled(path, series_loss=None):
    """Frequency, mean levels and amplitudes over the last whole cycles.

    levels holds the mean of every saved node voltage. With the windings' series
    loss in ohm, also the RF power out of the core's tank ports and the ohmic loss
    of the windings, both in W.
    """
    waves = measure.load_waves(path)
    t = waves["time"]
    start = t[-1] - WINDOW
    tank = column(waves, "v(xdut.d_ip)", path) - column(waves, "v(xdut.d_in)", path)
    f0 = measure.frequency(t, tank, start)

    # Average over whole cycles only
    edges = measure.crossings(t, tank, start)
    whole = (t >= edges[0]) & (t <= edges[-1])

    def mean(v):
        return np.trapezoid(v[whole], t[whole]) / (edges[-1] - edges[0])

    def covariance(a, b):
        return mean(a * b) - mean(a) * mean(b)

    result = {"f0": f0, "vgb": mean(column(waves, "v(xdut.vgb)", path)),
              "tune": mean(column(waves, "v(xdut.tune)", path)), "amplitudes": [], "drain_amplitudes": [],
              "levels": {name: mean(values) for name, values in waves.items() if name.startswith("v(")}}
    for cell in PHASES:
        gate, drain = (column(waves, f"v(xdut.{side}_{cell})", path) for side in "gd")
        result["amplitudes"].append(measure.peak_to_peak(t, gate - drain, start) / 2)
        result["drain_amplitudes"].append(measure.peak_to_peak(t, drain - mean(drain), start) / 2)
    if series_loss is None:
        return result

    # Sum v times i over both ports of every cell, each current leaving the core through its 0 V source.
    # The g port feeds its winding alone, so its current is the winding current.
    result["port_power"] = result["winding_loss"] = 0.0
    for cell in PHASES:
        for side in "dg":
            voltage = column(waves, f"v(xdut.{side}_{cell})", path)
            result["port_power"] += covariance(voltage, column(waves, f"i(vport_{side}_{cell})", path))
        winding = column(waves, f"i(vport_g_{cell})", path)
        result["winding_loss"] += series_loss * covariance(winding, winding)
    return result


def level(run, node, path):
    name = f"v({node})"
    if name not in run["levels"]:
        raise measure.MeasureError(f"{path}: no vector {name}")
    return run["levels"][name]


def start_move(path):
    """How far the tuning gates' mean over the window lies above their operating point in a first run.

    vgb is stiff, so the gates are read on the bench's gate replica.
    """
    waves = measure.load_waves(path)
    t = waves["time"]
    return measure.offset_from_start(t, column(waves, "v(replica_gate)", path), t[-1] - WINDOW)


def push_currents(folder, pushes):
    """Each push with its current sized from the node's DC resistance."""
    sized = {}
    for name, (node, back, target) in pushes.items():
        path = folder / f"impedance_{name}.txt"
        ohms = float(np.real(column(measure.load_waves(path), f"across_{name}", path)[0]))
        if not (math.isfinite(ohms) and ohms > 0):
            raise measure.MeasureError(f"{path}: DC resistance {ohms:.4g} ohm at {node}")
        sized[name] = (node, back, target / ohms)
        print(f"{name}: {node} {ohms / 1e3:.2f} kohm to {back}, push {target / ohms * 1e6:.3f} uA")
    return sized


def loop_gain(folder):
    voltage_path, current_path = folder / "loop_voltage.txt", folder / "loop_current.txt"
    voltage, current = measure.load_waves(voltage_path), measure.load_waves(current_path)
    tv = column(voltage, "v(xdut.d_ip_core)", voltage_path) / column(voltage, "v(xdut.d_ip)", voltage_path)
    through = column(current, "i(vinject_ip)", current_path)
    return voltage["frequency"], measure.double_injection_gain(tv, -(1 - through) / through)


def cut_admittance(folder):
    # The current run drives all four cuts alike, so 1 / v(d_ip) is the forward rotation's admittance at d_ip
    path = folder / "loop_current.txt"
    waves = measure.load_waves(path)
    voltage = column(waves, "v(xdut.d_ip)", path)
    if np.any(voltage == 0):
        raise measure.MeasureError(f"{path}: zero voltage at the cut")
    return waves["frequency"], 1 / voltage


# Steps

def oscillation(folder):
    tank = tank_parameters()
    nominal = settled(folder / "nominal.txt", tank["r"])
    runs = {name: settled(folder / f"{name}.txt") for name in ("tune_up", "tune_down", "vgb_push", "nbias_push")}
    print("winding amplitudes " + ", ".join(f"{value * 1e3:.0f}" for value in nominal["amplitudes"])
          + f" mV, winding loss {nominal['winding_loss'] * 1e3:.3f} mW"
          f" of {nominal['port_power'] * 1e3:.3f} mW out of the core's tank ports")

    # Push of vgb first, then take out what a vgb difference between two runs did to the others
    vgb = runs["vgb_push"]
    nominal["k_vgb"] = (vgb["f0"] - nominal["f0"]) / (vgb["vgb"] - nominal["vgb"])

    def sensitivity(high, low, moved):
        shift = high["f0"] - low["f0"] - nominal["k_vgb"] * (high["vgb"] - low["vgb"])
        return shift / moved

    up, down, nbias = runs["tune_up"], runs["tune_down"], runs["nbias_push"]
    nominal["kvco"] = sensitivity(up, down, up["tune"] - down["tune"])
    # The nbias push reaches the mirror's copy through the tie too, as the reference's own noise does
    nbias_moved = (level(nbias, "xdut.nbias", folder / "nbias_push.txt")
                   - level(nominal, "xdut.nbias", folder / "nominal.txt"))
    nominal["k_nbias"] = sensitivity(nbias, nominal, nbias_moved)
    for name, moved, net in [("vgb_push", vgb["vgb"] - nominal["vgb"], "vgb"), ("nbias_push", nbias_moved, "nbias")]:
        print(f"{name}: {net} moved by {moved * 1e3:.2f} mV, f by {(runs[name]['f0'] - nominal['f0']) / 1e6:.2f} MHz")
    return nominal


def inner_pushes(folder, chosen=INNER_PUSHES, base_name="schematic_nominal"):
    """Push of one cell's inner gate on f in Hz/V, each run against the base run of its own core."""
    base_path = folder / f"{base_name}.txt"
    base = settled(base_path)
    pushes = {}
    for name, (node, back, _) in chosen.items():
        path = folder / f"{name}_push.txt"
        run = settled(path)
        moved = level(run, node, path) - level(base, node, base_path)
        held = level(run, back, path) - level(base, back, base_path)
        pushes[name] = (run["f0"] - base["f0"]) / moved
        print(f"{name}_push: {node} moved by {moved * 1e3:.2f} mV ({back} by {held * 1e3:.2f} mV),"
              f" f by {(run['f0'] - base['f0']) / 1e6:.2f} MHz")
    return pushes


def side_pushes(measured, k_vgb):
    """Gate and drain side push in Hz/V from the extracted core's cell ip, checked against vgb's push."""
    side = {name: measured[f"extracted_{name}"] for name in SIDES}
    total = 4 * (side["gate"] + side["drain"])
    print(f"extracted pushes: eight gates {total / 1e9:.3f} GHz/V against vgb's {k_vgb / 1e9:.3f}")

    # Fail when vgb's push is not the sum of the eight gates' pushes, since at DC vgb reaches the
    # tank through those gates alone. A gap means that a one-gate run moved more than its own gate.
    if k_vgb == 0 or not abs(total - k_vgb) <= PUSH_AGREEMENT * abs(k_vgb):
        raise measure.MeasureError(f"the eight gates push {total / 1e9:.4g} GHz/V against vgb's"
                                   f" {k_vgb / 1e9:.4g} GHz/V, more than {PUSH_AGREEMENT:.0%} apart")
    return side


def tank_figures(folder, nominal):
    # Read the loop's Q where the forward rotation's loop gain crosses 0 deg
    f0 = nominal["f0"]
    frequencies, gain = loop_gain(folder)
    crossing, q_loop, magnitude = measure.loop_q(frequencies, gain, f0)
    print(f"forward loop gain crosses 0 deg at {crossing / 1e9:.4f} GHz, magnitude {magnitude:.3f}")
    if magnitude <= 1 or abs(crossing / f0 - 1) > 0.05:
        raise measure.MeasureError("the forward rotation's loop gain does not describe the oscillation at f0")

    # F, Ps and Q all refer to the core's tank ports, where the transient reads both the RF voltage
    # and current. The loop's phase slope also counts the core's own loss (mostly its links), so Q
    # is taken from the stored energy at the d cuts over the power out of the ports instead.
    q_port = measure.referred_q(*cut_admittance(folder), crossing, nominal["drain_amplitudes"], nominal["port_power"])
    loss = nominal["port_power"] * q_port / q_loop
    print(f"loop Q {q_loop:.3f} counts {loss * 1e3:.3f} mW of loss in all, the ports' Q is {q_port:.3f}")
    if loss < nominal["port_power"]:
        raise measure.MeasureError("the loop's Q counts less loss than the ports take")

    # Compare all tank noise at f0 with the windings' share
    total, devices = noise_densities(folder / "noise_tank.raw", f0)
    winding = part(devices, r"r\.xdut\.xtank_[iq]\.rw[12]")
    if winding <= 0:
        raise measure.MeasureError("no noise from the winding loss resistors")
    return q_loop, q_port, total / winding


def leeson(f0, q_port, noise_factor, winding_loss, port_power, kelvin):
    # F moves from the windings to the ports by the windings' share of the port power
    share = winding_loss / port_power
    if not 0 < share < 1:
        raise measure.MeasureError(f"winding loss is {share:.3g} of the RF power out of the core's ports")
    return measure.leeson_dbc(f0, q_port, noise_factor * share, port_power, OFFSET, kelvin)


def fm_figures(folder, kvco, k_vgb, k_nbias, apart=()):
    """Lines of FM noise in dBc/Hz from the extracted run, each source grouped by its place.

    apart names core instances whose noise has a line of its own, and which the rest leaves out.
    With apart, pn_rest_old_dbc is the rest with them still in.
    """
    read = {node: noise_parts(folder / f"noise_{node}.raw", OFFSET)[1:] for node in ("tune", "vgb", "nbias")}
    push = {"tune": kvco, "vgb": k_vgb, "nbias": k_nbias}
    names = sorted({name for densities, _ in read.values() for name in densities if within(name, "xdut")})

    def density(node, name, share="all"):
        # The core's flicker has a line of its own, so "other" leaves it out
        densities, components = read[node]
        if share == "flicker":
            return flicker(components, name)
        value = densities.get(name, 0.0)
        if share == "other" and within(name, "xdut.xcore"):
            value -= flicker(components, name)
        return max(value, 0.0)

    def sources(chosen, nodes, share="other"):
        return [[(push[node], density(node, name, share)) for node in nodes] for name in chosen]

    bias = [name for name in names if within(name, "xdut.xbias")]
    string = [name for name in names if within(name, "xdut.xvbias")]
    core = [name for name in names if within(name, "xdut.xcore")]
    found = [any(density(node, name) for name in chosen) for node, chosen in
             [("vgb", string), ("nbias", bias), ("vgb", core)]]
    if not all(found):
        raise measure.MeasureError("noise_vgb.raw: no noise from the string, the bias or the core")

    # Leave the instances with a line of their own out of the rest
    missing = [instance for instance in apart if not any(within(name, f"xdut.xcore.{instance}") for name in names)]
    if missing:
        raise measure.MeasureError(f"noise_tune, vgb and nbias runs: no noise from {', '.join(missing)}")
    kept = [name for name in names if not any(within(name, f"xdut.xcore.{instance}") for instance in apart)]

    # Device flicker is every 1/f part of the core's own devices where it reaches tune, vgb and nbias.
    # Its upconversion through the tank nets' level is not in .noise and is left out.
    # A source's nodes add in amplitude, since .noise gives no sign, and sources add in power.
    # The rest is what no other line holds, mostly the core's own thermal share on vgb.
    everything = [name for name in names if name not in bias and name not in string]
    rest = [name for name in everything if name in kept]
    lines = {"pn_levels_dbc": sources(string, ["vgb"]),
             "pn_nbias_dbc": sources(bias, ["nbias", "vgb"]),
             "pn_tune_dbc": sources(names, ["tune"]),
             "pn_flicker_dbc": sources(core, ["tune", "vgb", "nbias"], "flicker"),
             "pn_rest_dbc": sources(rest, ["vgb", "nbias"])}
    if apart:
        lines["pn_rest_old_dbc"] = sources(everything, ["vgb", "nbias"])
    feed = part(read["tune"][0], "rtune")
    print("1 MHz densities in nV/rtHz: " + ", ".join(
        f"{node} {math.sqrt(sum(density(node, name) for name in names)) * 1e9:.2f}" for node in read)
        + f", vgb from the string {math.sqrt(sum(density('vgb', name) for name in string)) * 1e9:.2f}"
        f", nbias from the bias {math.sqrt(sum(density('nbias', name) for name in bias)) * 1e9:.2f}"
        f", tune feed {math.sqrt(feed) * 1e9:.2f}")
    figures = {name: measure.coherent_fm_dbc(found, OFFSET) for name, found in lines.items()}
    figures["pn_vtune_feed_dbc"] = measure.fm_density_dbc(kvco, feed, OFFSET)
    return figures


def inner_figures(folder, pushes):
    """Former gate resistor line and the tail resistor line, each resistor on its own gate alone.

    Noise and pushes are the schematic core's cell ip. The four cells are alike, so each
    resistor counts four times, every one a source of its own.
    """
    own = {}
    for name, (node, _, _) in INNER_PUSHES.items():
        path = folder / f"noise_{name}.raw"
        total, devices = noise_densities(path, OFFSET)
        own[name] = part(devices, rf"\w+\.{re.escape(CELL)}\.{INNER_RESISTORS[name]}\..*")
        if own[name] <= 0:
            raise measure.MeasureError(f"{path}: no noise at {node} from its own resistor")
        print(f"{node}: {math.sqrt(total) * 1e9:.2f} nV/rtHz at 1 MHz,"
              f" {math.sqrt(own[name]) * 1e9:.2f} from its own resistor")
    gates = [[(pushes[name], own[name])] for name in ("gate", "drain") for _ in PHASES]
    tails = [[(pushes["tail"], own["tail"])] for _ in PHASES]
    return {"pn_gate_r_old_dbc": measure.coherent_fm_dbc(gates, OFFSET),
            "pn_tail_r_dbc": measure.coherent_fm_dbc(tails, OFFSET)}


def gate_figures(folder, resistors, pushes):
    """Line of the eight gate resistors on the extracted core, each one's noise taken to every gate with sign.

    resistors maps each gate to its resistor's instance, and pushes holds the gate and drain
    side's push in Hz/V. vgb reaches the tank only through these resistors, so it carries no
    push of its own. Their small share on tune stays in the tune line.
    """
    table = transfers(folder)
    sources = []
    for name, instance in resistors.items():
        # Take the noise current from the resistor's share at its own gate
        path = folder / f"noise_{name}.raw"
        _, devices = noise_densities(path, OFFSET)
        own = part(devices, rf"\w+\.xdut\.xcore\.{re.escape(instance)}\..*")
        reach = table[name]
        own_ohms = reach[TUNING_GATES[name]]
        if own <= 0:
            raise measure.MeasureError(f"{path}: no noise at {TUNING_GATES[name]} from its resistor {instance}")
        if own_ohms.real <= 0:
            raise measure.MeasureError(f"transfer_{name}.txt: 1 A into {TUNING_GATES[name]} moves it by {own_ohms:.4g} ohm")
        density = own / abs(own_ohms) ** 2
        paths = [(reach[node], pushes[gate.split("_")[1]]) for gate, node in TUNING_GATES.items()]
        sources.append((density, paths))

        # Report the return path as same side, other side and vgb
        side = name.split("_")[1]
        alike = sum(reach[node] for gate, node in TUNING_GATES.items() if gate != name and gate.endswith(side))
        across = sum(reach[node] for gate, node in TUNING_GATES.items() if not gate.endswith(side))
        shift = sum(ohms * k for ohms, k in paths)
        print(f"{instance} on {name}: {math.sqrt(density) * 1e12:.4f} pA/rtHz; 1 A at 1 MHz moves its own gate"
              f" {own_ohms.real / 1e3:.2f}{own_ohms.imag / 1e3:+.2f}j, the other three on its side"
              f" {alike.real / 1e3:.2f}{alike.imag / 1e3:+.2f}j, the four on the other side"
              f" {across.real / 1e3:.2f}{across.imag / 1e3:+.2f}j, vgb {reach['xdut.vgb'].real / 1e3:.2f} kohm;"
              f" f by {abs(shift) / 1e12:.3f} MHz/uA against {abs(own_ohms) * pushes[side] / 1e12:.3f} on its own gate")
    return measure.signed_fm_dbc(sources, OFFSET)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    extracted, schematic = environments(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    middle = float(os.environ["SIGNOFF_VDD"]) / 2
    resistors = gate_resistors(os.environ["SIGNOFF_NETLIST"])
    print("gate resistors of the extracted core: " + ", ".join(f"{name} {instance}" for name, instance in resistors.items()))
    spice_init(folder)

    # First runs, the small-signal decks and the start-up move of vgb on each core
    run_jobs(folder, {"small_signal": small_signal(extracted, middle), "start": transient(extracted, "start", middle),
                      "gate_small_signal": gate_small_signal(extracted, middle),
                      "schematic_small_signal": inner_small_signal(schematic, middle),
                      "schematic_start": transient(schematic, "schematic_start", middle)})
    move, inner_move = start_move(folder / "start.txt"), start_move(folder / "schematic_start.txt")
    print(f"gate start-up move {move * 1e3:.2f} mV on the extracted core, {inner_move * 1e3:.2f} mV on the schematic")
    pushes, gates = push_currents(folder, PUSHES), push_currents(folder, EXTRACTED_PUSHES)
    inner = push_currents(folder, INNER_PUSHES)

    # Preset runs
    jobs = {"nominal": transient(extracted, "nominal", middle, move, power=True,
                                 probes=[node for node, _, _ in gates.values()]),
            "tune_up": transient(extracted, "tune_up", middle + TUNE_STEP, move),
            "tune_down": transient(extracted, "tune_down", middle - TUNE_STEP, move),
            **{name: transient(extracted, name, middle, move, push) for name, push in pushes.items()},
            "schematic_nominal": transient(schematic, "schematic_nominal", middle, inner_move,
                                           probes=[node for node, _, _ in inner.values()])}
    for name, push in gates.items():
        jobs[f"{name}_push"] = transient(extracted, f"{name}_push", middle, move, push, probes=push[:1])
    for name, push in inner.items():
        jobs[f"{name}_push"] = transient(schematic, f"{name}_push", middle, inner_move, push, probes=push[:1])
    run_jobs(folder, jobs)

    # Measure
    nominal = oscillation(folder)
    f0 = nominal["f0"]
    q_loop, q_port, noise_factor = tank_figures(folder, nominal)
    tank = leeson(f0, q_port, noise_factor, nominal["winding_loss"], nominal["port_power"], kelvin)
    fm = fm_figures(folder, nominal["kvco"], nominal["k_vgb"], nominal["k_nbias"], list(resistors.values()))
    one_gate = inner_pushes(folder)
    side = side_pushes(inner_pushes(folder, EXTRACTED_PUSHES, "nominal"), nominal["k_vgb"])
    print(f"schematic pushes: eight gates {4 * (one_gate['gate'] + one_gate['drain']) / 1e9:.3f} GHz/V"
          f" against vgb's {nominal['k_vgb'] / 1e9:.3f}, four tails {4 * one_gate['tail'] / 1e9:.3f} GHz/V"
          f" against nbias's {nominal['k_nbias'] / 1e9:.3f} on the extracted core")
    fm.update(inner_figures(folder, one_gate))
    fm["pn_gate_r_dbc"] = gate_figures(folder, resistors, side)

    # Total with the former gate resistor and rest lines, for the record
    order = ["pn_levels_dbc", "pn_gate_r_dbc", "pn_nbias_dbc", "pn_tail_r_dbc", "pn_tune_dbc", "pn_flicker_dbc",
             "pn_rest_dbc"]
    own = [tank] + [fm[name] for name in order]
    old = [tank] + [fm[name.replace("_dbc", "_old_dbc") if name in ("pn_gate_r_dbc", "pn_rest_dbc") else name]
                    for name in order]
    fm["pn_1mhz_old_dbc"] = measure.combine_dbc(old)
    note = {"pn_gate_r_dbc": "  (each resistor's noise on all eight gates with sign, noise and pushes from the extracted core)",
            "pn_gate_r_old_dbc": "  (former line: each resistor on its own gate alone, from the schematic core)",
            "pn_tail_r_dbc": "  (noise and push of one cell's tail gate from the schematic core)",
            "pn_rest_old_dbc": "  (former line, which counts the gate resistors again at vgb)",
            "pn_1mhz_old_dbc": "  (former total)",
            "kgate_schematic_ghz_per_v": "  (schematic core)", "kdrain_gate_schematic_ghz_per_v": "  (schematic core)",
            "ktail_ghz_per_v": "  (schematic core)"}
    figures = [("f0_ghz", f0 / 1e9), ("kvco_ghz_per_v", nominal["kvco"] / 1e9),
               ("kvgb_ghz_per_v", nominal["k_vgb"] / 1e9), ("knbias_ghz_per_v", nominal["k_nbias"] / 1e9),
               ("kgate_ghz_per_v", side["gate"] / 1e9), ("kdrain_gate_ghz_per_v", side["drain"] / 1e9),
               ("kgate_schematic_ghz_per_v", one_gate["gate"] / 1e9),
               ("kdrain_gate_schematic_ghz_per_v", one_gate["drain"] / 1e9), ("ktail_ghz_per_v", one_gate["tail"] / 1e9),
               ("q_loop", q_loop), ("q_loaded", q_port),
               ("noise_factor", noise_factor * nominal["winding_loss"] / nominal["port_power"]),
               ("ps_mw", nominal["port_power"] * 1e3), ("winding_loss_mw", nominal["winding_loss"] * 1e3),
               ("pn_leeson_dbc", tank)]
    for name in order:
        figures.append((name, fm[name]))
        if name in ("pn_gate_r_dbc", "pn_rest_dbc"):
            figures.append((name.replace("_dbc", "_old_dbc"), fm[name.replace("_dbc", "_old_dbc")]))
    figures += [("pn_1mhz_dbc", measure.combine_dbc(own)), ("pn_1mhz_old_dbc", fm["pn_1mhz_old_dbc"]),
                ("pn_vtune_feed_dbc", fm["pn_vtune_feed_dbc"]),
                ("pn_with_feed_dbc", measure.combine_dbc(own, fm["pn_vtune_feed_dbc"]))]

    print("estimates from .noise at the operating point and Leeson's formula, not a periodic noise analysis")
    for name, value in figures:
        print(f"{name} = {value:.4g}{note.get(name, '')}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"pnoise failed: {error}")
