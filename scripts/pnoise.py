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

# Gate bias levels of the string, lowest first
LEVELS = (1, 2, 3)
LEVEL_NODES = {level: f"xdut.vgb{level}" for level in LEVELS}
LEVEL_PUSHES = {f"vgb{level}_push": node for level, node in LEVEL_NODES.items()}
LEVEL_TARGET = 20e-3

# Pushes as node, return node and wanted move in V, the current sized from the node's DC resistance.
# An inner push draws its current back out of the resistor's far end, so that only its own gate moves.
PUSHES = {"nbias_push": ("xdut.nbias", "0", 20e-3)}
CELL = "xdut.xcore.xcell_ip"
INNER_PUSHES = {"tail": (f"{CELL}.tail_gate", "xdut.nbias", 40e-3)}
INNER_RESISTORS = {"tail": "xrtail"}
SCHEMATIC_CELLS = ["qvco_core", "tail_mirror", "varactor_bias", "cml_buffer"]
IMPEDANCE_HZ = 10

# Forward rotation, I leading Q, around the ring I+, Q-, I-, Q+
PHASES = {"ip": 0, "qp": -90, "in": 180, "qn": 90}
TANK_NETS = [f"{side}_{cell}" for side in "dg" for cell in PHASES]

# Tuning capacitor slices of the extracted core under the merged netlist's net names
# Each cell has a gate-side and a drain-side slice on every level, so 24 slice gates in all.
# The merged netlist keeps Magic's names for the cells' inner nets, so the slice resistors' line takes
# its pushes and transimpedances on the extracted core itself, with the start-up preset of the other
# extracted runs. Cell ip's six slices stand for all four cells.
SIDES = {"gate": "gate_var", "drain": "drain_var"}
SLICES = {f"{side}{level}": (side, level) for level in LEVELS for side in SIDES}
TUNING_GATES = {f"{cell}_{name}": f"xdut.xcore.xcell_{cell}_{SIDES[side]}{level}"
                for cell in PHASES for name, (side, level) in SLICES.items()}
EXTRACTED_PUSHES = {f"extracted_{name}": (TUNING_GATES[f"ip_{name}"], LEVEL_NODES[level], 40e-3)
                    for name, (_, level) in SLICES.items()}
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


def transient(environment, name, vtune, moves=None, pushes=(), probes=(), power=False):
    """One run at vtune, with optional DC pushes, each given as (node, return node, A).

    Without moves it is the first run, which shows each level's start-up move. With moves
    (V by level), every level is held that much below its own operating point until t = 0,
    as in the function bench.
    """
    # Give only the power run its port sources, since they slow the operating point up to tenfold
    sides = "dg" if power else ""
    nodes = " ".join(f"v(xdut.g_{cell}) v(xdut.d_{cell})" for cell in PHASES)
    nodes += "".join(f" v({node})" for node in LEVEL_NODES.values())
    nodes += "".join(f" v(replica_gate{level})" for level in LEVELS)
    nodes += " v(xdut.tune) v(xdut.nbias)" + "".join(f" v({probe})" for probe in probes)
    nodes += "".join(f" i(vport_{side}_{cell})" for cell in PHASES for side in sides)
    body = [f"vtune_src vtune_drive 0 {vtune:.6f}", port_sources(sides)]
    for number, (node, back, amps) in enumerate(pushes, 1):
        body.append(f"ipush{number} {back} {node} dc {amps:.6g}")

    # Preset each level from this run's own operating point
    control = []
    if moves is not None:
        control.append("op")
        for level in LEVELS:
            control += [f"let preset{level} = v({LEVEL_NODES[level]}) - {moves[level]:.6g}",
                        f"alterparam vgb{level}_preset = $&preset{level}"]
        control += ["alterparam preset_on = 1", "reset"]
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


def level_impedance_runs():
    # DC impedance matrix of the levels, one column from 1 A into each level at IMPEDANCE_HZ
    sources, control = [], []
    reads = " ".join(f"v({node})" for node in LEVEL_NODES.values())
    for name, node in LEVEL_PUSHES.items():
        sources.append(f"iprobe_{name} 0 {node} dc 0 ac 0")
        control += [f"alter @iprobe_{name}[acmag] = 1", f"ac dec 2 {IMPEDANCE_HZ:g} {10 * IMPEDANCE_HZ:g}",
                    f"wrdata impedance_{name}.txt {reads}", f"alter @iprobe_{name}[acmag] = 0"]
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
    level_probes, level_impedances = level_impedance_runs()

    # Allow 500 DC iterations because the symmetric core's operating point often needs more than 100.
    # The noise runs need a source with an AC value, and vnoise_ref drives nothing.
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", sources, *probes, *level_probes,
                      "vnoise_ref noise_ref 0 dc 0 ac 1", ".options itl1=500"])

    def switch(source, value):
        return "\n".join(f"alter @{source}_{cell}[acmag] = {value}" for cell in PHASES)

    probe = "v(xdut.d_ip_core) v(xdut.d_ip) i(vinject_ip)"
    outputs = [("tune", "v(xdut.tune)", None),
               *[(f"vgb{level}", f"v({node})", None) for level, node in LEVEL_NODES.items()],
               ("nbias", "v(xdut.nbias)", None), ("tank", "v(xdut.d_ip, xdut.d_in)", "lin 31 6.5e9 9.5e9 1")]
    control = "\n".join([
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames", *noise_runs(outputs), *impedances,
        *level_impedances, switch("vinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_voltage.txt {probe}",
        switch("vinject", 0), switch("iinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_current.txt {probe}"])
    return deck("mudqvco phase noise, small signal", environment, body, control, "d")


def inner_small_signal(environment, vtune):
    # Noise and DC resistance of one cell's tail gate, on the schematic core with its ring closed
    probes, impedances = impedance_runs(INNER_PUSHES)
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", *probes,
                      "vnoise_ref noise_ref 0 dc 0 ac 1", ".options itl1=500"])
    outputs = [(name, f"v({node})", None) for name, (node, _, _) in INNER_PUSHES.items()]
    control = "\n".join(["set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
                         *noise_runs(outputs), *impedances])
    return deck("mudqvco phase noise, inner gates", environment, body, control)


def transfer_nodes():
    return [*TUNING_GATES.values(), *LEVEL_NODES.values(), "xdut.tune"]


def gate_small_signal(environment, vtune):
    # Put each of cell ip's slice resistors' noise current across it as 1 A at 1 MHz, on the extracted
    # core with its ring closed. The current leaves the slice's level and enters its gate, as the
    # resistor's own noise current does, so it returns through the level and moves the other gates too.
    probes, impedances = impedance_runs(EXTRACTED_PUSHES)
    sources = [f"itransfer_{name} {LEVEL_NODES[level]} {TUNING_GATES[f'ip_{name}']} dc 0 ac 0"
               for name, (_, level) in SLICES.items()]
    body = "\n".join([f"vtune_src vtune_drive 0 {vtune:.6f}", *sources, *probes, ".options itl1=500"])
    nodes = " ".join(f"v({node})" for node in transfer_nodes())
    transfers = []
    for name in SLICES:
        transfers += [f"alter @itransfer_{name}[acmag] = 1", f"ac lin 3 {OFFSET * 0.99:g} {OFFSET * 1.01:g}",
                      f"wrdata transfer_{name}.txt {nodes}", f"alter @itransfer_{name}[acmag] = 0"]
    control = "\n".join(["set filetype=ascii", "set wr_singlescale", "set wr_vecnames", *impedances, *transfers])
    return deck("mudqvco phase noise, tuning gates", environment, body, control)


# Running ngspice

def spice_init(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    # Wait on the job itself to read its own CPU time, since the jobs run side by side
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    found = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if process.returncode != 0 or found:
        reason = found[0] if found else f"exit code {process.returncode}"
        raise measure.MeasureError(f"ngspice failed in {name}: {reason}; see {folder / name}.log")
    print(f"{name}: done in {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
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
    """Instance name of each slice gate's resistor to its level in the extracted core, by slice gate."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text()).lower()
    body = re.search(r"^\.subckt qvco_core\b.*?^\.ends\b", text, flags=re.M | re.S)
    if not body:
        raise measure.MeasureError(f"{netlist}: no qvco_core subcircuit")
    found = {}
    for line in body[0].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 5 and words[0].startswith("x") and words[-1] == "rhigh":
            found.setdefault(frozenset(words[1:3]), []).append(words[0])

    # Find exactly one resistor between each slice gate and its own level
    resistors = {}
    for name, node in TUNING_GATES.items():
        level = LEVEL_NODES[SLICES[name.split("_")[1]][1]].split(".")[-1]
        instances = found.get(frozenset([level, node.split(".")[-1]]), [])
        if len(instances) != 1:
            raise measure.MeasureError(f"{netlist}: {len(instances)} rhigh between {level} and {node}, expected one")
        resistors[name] = instances[0]
    return resistors


def transfers(folder):
    """Transimpedance in ohm at OFFSET from each of cell ip's slice resistor currents to every slice gate,
    level and tune, by slice."""
    table = {}
    for name in SLICES:
        path = folder / f"transfer_{name}.txt"
        waves = measure.load_waves(path)
        sweep = np.real(column(waves, "frequency", path))
        if len(sweep) < 2 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= OFFSET <= sweep[-1]:
            raise measure.MeasureError(f"{path}: {OFFSET:.4g} Hz lies outside the sweep")
        table[name] = {}
        for node in transfer_nodes():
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

    # Average over whole cycles only, with the ends interpolated to the crossings.
    # Cutting at samples instead leaves an error of about 0.1 % of a node's level that changes with f0,
    # as large as a held level's move in a push run.
    edges = measure.crossings(t, tank, start)
    inside = (t > edges[0]) & (t < edges[-1])
    times = np.concatenate(([edges[0]], t[inside], [edges[-1]]))

    def mean(v):
        return np.trapezoid(np.interp(times, t, v), times) / (edges[-1] - edges[0])

    def covariance(a, b):
        return mean(a * b) - mean(a) * mean(b)

    result = {"path": Path(path), "f0": f0, "amplitudes": [], "drain_amplitudes": [],
              "levels": {name: mean(values) for name, values in waves.items() if name.startswith("v(")}}
    for node in [*LEVEL_NODES.values(), "xdut.tune"]:
        level(result, node)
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


def level(run, node):
    name = f"v({node})"
    if name not in run["levels"]:
        raise measure.MeasureError(f"{run['path']}: no vector {name}")
    return run["levels"][name]


def start_move(path):
    """How far each level's tuning gates' mean over the window lies above their operating point in a
    first run, by level.

    The levels are stiff, so the gates are read on the bench's gate replica of each level.
    """
    waves = measure.load_waves(path)
    t = waves["time"]
    return {level: measure.offset_from_start(t, column(waves, f"v(replica_gate{level})", path), t[-1] - WINDOW)
            for level in LEVELS}


def dc_resistances(folder, pushes):
    """DC resistance in ohm of each pushed node against its return node."""
    found = {}
    for name, (node, _, _) in pushes.items():
        path = folder / f"impedance_{name}.txt"
        ohms = float(np.real(column(measure.load_waves(path), f"across_{name}", path)[0]))
        if not (math.isfinite(ohms) and ohms > 0):
            raise measure.MeasureError(f"{path}: DC resistance {ohms:.4g} ohm at {node}")
        found[name] = ohms
    return found


def push_currents(folder, pushes):
    """Each push with its current sized from the node's DC resistance."""
    sized = {}
    for name, ohms in dc_resistances(folder, pushes).items():
        node, back, target = pushes[name]
        sized[name] = (node, back, target / ohms)
        print(f"{name}: {node} {ohms / 1e3:.2f} kohm to {back}, push {target / ohms * 1e6:.3f} uA")
    return sized


def level_matrix(folder):
    """DC impedance matrix of the levels in ohm, row the level read and column the level driven."""
    matrix = np.zeros((len(LEVELS), len(LEVELS)))
    for column_number, name in enumerate(LEVEL_PUSHES):
        path = folder / f"impedance_{name}.txt"
        waves = measure.load_waves(path)
        for row, node in enumerate(LEVEL_NODES.values()):
            matrix[row, column_number] = float(np.real(column(waves, f"v({node})", path)[0]))
    if not np.all(np.isfinite(matrix)) or np.any(np.diag(matrix) <= 0):
        raise measure.MeasureError(f"impedance_vgb*_push.txt: level impedances {matrix.tolist()} ohm")
    return matrix


def level_push_currents(folder, target=LEVEL_TARGET):
    """Currents into the three levels that move one level by target and hold the others, by push.

    The string is one divider, so a current into one level alone would move a neighbour by more than
    half as much. The currents are the levels' conductance matrix times the wanted moves.
    """
    matrix = level_matrix(folder)
    if np.linalg.cond(matrix) > 1e6:
        raise measure.MeasureError(f"impedance_vgb*_push.txt: singular level impedances {matrix.tolist()} ohm")
    conductance = np.linalg.inv(matrix)
    sized = {}
    for number, (name, node) in enumerate(LEVEL_PUSHES.items()):
        amps = conductance[:, number] * target
        sized[name] = [(other, "0", current) for other, current in zip(LEVEL_NODES.values(), amps)]
        print(f"{name}: {node} {matrix[number, number] / 1e3:.2f} kohm to 0, push "
              + ", ".join(f"{current * 1e6:.4f}" for current in amps) + " uA into vgb1, vgb2, vgb3")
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
    runs = {name: settled(folder / f"{name}.txt") for name in ("tune_up", "tune_down", *LEVEL_PUSHES, "nbias_push")}
    print("winding amplitudes " + ", ".join(f"{value * 1e3:.0f}" for value in nominal["amplitudes"])
          + f" mV, winding loss {nominal['winding_loss'] * 1e3:.3f} mW"
          f" of {nominal['port_power'] * 1e3:.3f} mW out of the core's tank ports")

    # Pushes of the levels first, then take out what level differences between two runs did to the others
    nominal["k_levels"] = level_pushes(nominal, {level: runs[name] for level, name in zip(LEVELS, LEVEL_PUSHES)})
    up, down, nbias = runs["tune_up"], runs["tune_down"], runs["nbias_push"]
    nominal["kvco"] = sensitivity(up, down, level(up, "xdut.tune") - level(down, "xdut.tune"), nominal["k_levels"])

    # The nbias push reaches the mirror's copy through the tie too, as the reference's own noise does
    nbias_moved = level(nbias, "xdut.nbias") - level(nominal, "xdut.nbias")
    nominal["k_nbias"] = sensitivity(nbias, nominal, nbias_moved, nominal["k_levels"])
    print(f"nbias_push: nbias moved by {nbias_moved * 1e3:.2f} mV, f by {(nbias['f0'] - nominal['f0']) / 1e6:.2f} MHz")
    return nominal


def level_moves(run, base):
    return np.array([level(run, node) - level(base, node) for node in LEVEL_NODES.values()])


def level_pushes(base, runs):
    """Push of each level on f in Hz/V, by level, from one push run of each level against the base run.

    Each run's moves of all three levels are taken together, so what the held levels still moved
    does not land on the pushed one.
    """
    moves = np.array([level_moves(runs[level], base) for level in LEVELS])
    shifts = np.array([runs[level]["f0"] - base["f0"] for level in LEVELS])
    for row, level_number in enumerate(LEVELS):
        print(f"vgb{level_number}_push: levels moved by " + ", ".join(f"{move * 1e3:.2f}" for move in moves[row])
              + f" mV, f by {shifts[row] / 1e6:.2f} MHz")

    # Fail when a run moved the held levels as much as its own, since the solve would then lean on them
    own = np.abs(np.diag(moves))
    held = np.abs(moves).sum(axis=1) - own
    weak = [f"vgb{level_number}" for level_number, mine, others in zip(LEVELS, own, held) if not mine > 2 * others]
    if weak:
        raise measure.MeasureError(f"the pushes of {', '.join(weak)} moved the held levels more than half as much")
    return dict(zip(LEVELS, np.linalg.solve(moves, shifts)))


def sensitivity(high, low, moved, k_levels):
    """Push of a node in Hz/V from two runs, less what their level differences did."""
    shift = high["f0"] - low["f0"] - sum(k_levels[number] * move
                                         for number, move in zip(LEVELS, level_moves(high, low)))
    return shift / moved


def inner_pushes(folder, chosen=INNER_PUSHES, base_name="schematic_nominal"):
    """Push of one cell's inner gate on f in Hz/V, each run against the base run of its own core."""
    base = settled(folder / f"{base_name}.txt")
    pushes = {}
    for name, (node, back, _) in chosen.items():
        run = settled(folder / f"{name}_push.txt")
        moved = level(run, node) - level(base, node)
        held = level(run, back) - level(base, back)
        pushes[name] = (run["f0"] - base["f0"]) / moved
        print(f"{name}_push: {node} moved by {moved * 1e3:.2f} mV ({back} by {held * 1e3:.2f} mV),"
              f" f by {(run['f0'] - base['f0']) / 1e6:.2f} MHz")
    return pushes


def slice_pushes(measured, k_levels):
    """Push of each of cell ip's slice gates in Hz/V from the extracted core, checked against its level's."""
    pushes = {name: measured[f"extracted_{name}"] for name in SLICES}
    apart = []
    for number in LEVELS:
        total = len(PHASES) * sum(pushes[name] for name, (_, level) in SLICES.items() if level == number)
        k_level = k_levels[number]
        print(f"vgb{number}: eight slice gates {total / 1e9:.4f} GHz/V against the level's {k_level / 1e9:.4f}")
        if k_level == 0 or not abs(total - k_level) <= PUSH_AGREEMENT * abs(k_level):
            apart.append(f"vgb{number} (gates {total / 1e9:.4g}, level {k_level / 1e9:.4g} GHz/V)")

    # Fail when a level's push is not the sum of its eight gates' pushes, since at DC a level reaches the
    # tank through those gates alone. A gap means that a one-gate run moved more than its own gate.
    if apart:
        raise measure.MeasureError(f"slice gates and level pushes more than {PUSH_AGREEMENT:.0%} apart: "
                                   + ", ".join(apart))
    return pushes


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


def fm_figures(folder, kvco, k_levels, k_nbias, apart=()):
    """Lines of FM noise in dBc/Hz from the extracted run, each source grouped by its place.

    k_levels holds each level's push in Hz/V by level. apart names core instances whose noise has
    a line of its own, with its share on tune, and which the tune and rest lines leave out.
    """
    levels = [f"vgb{number}" for number in LEVELS]
    read = {node: noise_parts(folder / f"noise_{node}.raw", OFFSET)[1:] for node in ("tune", *levels, "nbias")}
    push = {"tune": kvco, **{f"vgb{number}": k_levels[number] for number in LEVELS}, "nbias": k_nbias}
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
    found = [any(density(node, name) for node in nodes for name in chosen) for nodes, chosen in
             [(levels, string), (["nbias"], bias), (levels, core)]]
    if not all(found):
        raise measure.MeasureError("noise_vgb1, 2, 3 and nbias runs: no noise from the string, the bias or the core")

    # Leave the instances with a line of their own out of the tune and rest lines
    missing = [instance for instance in apart if not any(within(name, f"xdut.xcore.{instance}") for name in names)]
    if missing:
        raise measure.MeasureError(f"noise_tune, vgb1, 2, 3 and nbias runs: no noise from {', '.join(missing)}")
    kept = [name for name in names if not any(within(name, f"xdut.xcore.{instance}") for instance in apart)]

    # Device flicker is every 1/f part of the core's own devices where it reaches tune, the levels and nbias.
    # Its upconversion through the tank nets' level is not in .noise and is left out.
    # A source's nodes add in amplitude, since .noise gives no sign, and sources add in power.
    # The rest is what no other line holds, mostly the core's own thermal share on the levels.
    rest = [name for name in kept if name not in bias and name not in string]
    lines = {**{f"pn_level{number}_dbc": sources(string, [f"vgb{number}"]) for number in LEVELS},
             "pn_nbias_dbc": sources(bias, ["nbias", *levels]),
             "pn_tune_dbc": sources(kept, ["tune"]),
             "pn_flicker_dbc": sources(core, ["tune", *levels, "nbias"], "flicker"),
             "pn_rest_dbc": sources(rest, [*levels, "nbias"])}
    feed = part(read["tune"][0], "rtune")
    print("1 MHz densities in nV/rtHz: " + ", ".join(
        f"{node} {math.sqrt(sum(density(node, name) for name in names)) * 1e9:.2f}" for node in read)
        + "; from the string " + ", ".join(
        f"{node} {math.sqrt(sum(density(node, name) for name in string)) * 1e9:.2f}" for node in levels)
        + f"; nbias from the bias {math.sqrt(sum(density('nbias', name) for name in bias)) * 1e9:.2f}"
        f", tune feed {math.sqrt(feed) * 1e9:.2f}")
    figures = {name: measure.coherent_fm_dbc(chosen, OFFSET) for name, chosen in lines.items()}

    # Add the levels in power, and show them coherently too since they share the string's resistors
    figures["pn_levels_dbc"] = measure.combine_dbc([figures[f"pn_level{number}_dbc"] for number in LEVELS])
    print(f"string on the three levels added coherently {measure.coherent_fm_dbc(sources(string, levels), OFFSET):.2f}"
          f" dBc/Hz, in power {figures['pn_levels_dbc']:.2f}")
    figures["pn_vtune_feed_dbc"] = measure.fm_density_dbc(kvco, feed, OFFSET)
    return figures


def inner_figures(folder, pushes):
    """Tail resistor line, each resistor on its own gate alone.

    Noise and push are the schematic core's cell ip. The four cells are alike, so each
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
    tails = [[(pushes["tail"], own["tail"])] for _ in PHASES]
    return {"pn_tail_r_dbc": measure.coherent_fm_dbc(tails, OFFSET)}


def gate_figures(folder, resistances, pushes, kvco, kelvin):
    """Line of the 24 slice resistors on the extracted core, each one's noise taken to every slice gate
    and tune with sign.

    resistances holds the DC resistance in ohm of cell ip's slice resistors and pushes the push in Hz/V
    of cell ip's slice gates, both by slice, and the four cells are taken as alike. A level reaches the
    tank only through its slice gates, whose moves are already in the sum, so it carries no push of its
    own. The resistors' share on tune is taken here with sign and left out of the tune line.
    """
    table = transfers(folder)
    sources = []
    for name, (_, number) in SLICES.items():
        # Take the noise current as 4kT/R of the resistance that the run reads
        ohms = float(resistances[name])
        if not (math.isfinite(ohms) and ohms > 0):
            raise measure.MeasureError(f"slice {name}: resistance {ohms:.4g} ohm")
        density = 4 * measure.BOLTZMANN * kelvin / ohms
        reach = table[name]
        own_node = TUNING_GATES[f"ip_{name}"]
        own_ohms = reach[own_node]
        if own_ohms.real <= 0:
            raise measure.MeasureError(f"transfer_{name}.txt: 1 A into {own_node} moves it by {own_ohms:.4g} ohm")
        paths = [(reach[node], pushes[gate.split("_")[1]]) for gate, node in TUNING_GATES.items()]
        paths.append((reach["xdut.tune"], kvco))
        sources.append((density, paths))

        # Report the return path as own level, other levels, the level itself and tune
        alike = sum(reach[node] for gate, node in TUNING_GATES.items()
                    if node != own_node and SLICES[gate.split("_")[1]][1] == number)
        across = sum(reach[node] for gate, node in TUNING_GATES.items() if SLICES[gate.split("_")[1]][1] != number)
        shift = sum(transimpedance * k for transimpedance, k in paths)
        level_ohms, tune_ohms = reach[LEVEL_NODES[number]], reach["xdut.tune"]
        print(f"ip slice {name}: {ohms / 1e3:.2f} kohm, {math.sqrt(density) * 1e12:.4f} pA/rtHz; 1 A at 1 MHz moves"
              f" its own gate {own_ohms.real / 1e3:.2f}{own_ohms.imag / 1e3:+.2f}j, the other seven on vgb{number}"
              f" {alike.real / 1e3:.2f}{alike.imag / 1e3:+.2f}j, the 16 on the other levels"
              f" {across.real / 1e3:.2f}{across.imag / 1e3:+.2f}j, vgb{number}"
              f" {level_ohms.real / 1e3:.2f}{level_ohms.imag / 1e3:+.2f}j kohm, tune {abs(tune_ohms):.2f} ohm;"
              f" f by {abs(shift) / 1e12:.4f} MHz/uA against {abs(own_ohms) * abs(pushes[name]) / 1e12:.4f}"
              " on its own gate")

    # Count cell ip's six resistors once for each of the four cells
    return measure.signed_fm_dbc(sources * len(PHASES), OFFSET)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    extracted, schematic = environments(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    middle = float(os.environ["SIGNOFF_VDD"]) / 2
    resistors = gate_resistors(os.environ["SIGNOFF_NETLIST"])
    print(f"{len(resistors)} slice resistors of the extracted core: "
          + ", ".join(f"{name} {instance}" for name, instance in resistors.items()))
    spice_init(folder)

    # First runs, the small-signal decks and the start-up moves of the levels on each core
    run_jobs(folder, {"small_signal": small_signal(extracted, middle), "start": transient(extracted, "start", middle),
                      "gate_small_signal": gate_small_signal(extracted, middle),
                      "schematic_small_signal": inner_small_signal(schematic, middle),
                      "schematic_start": transient(schematic, "schematic_start", middle)})
    moves, inner_moves = start_move(folder / "start.txt"), start_move(folder / "schematic_start.txt")
    for name, found in [("extracted", moves), ("schematic", inner_moves)]:
        print(f"gate start-up moves on the {name} core: "
              + ", ".join(f"vgb{number} {move * 1e3:.2f}" for number, move in found.items()) + " mV")
    levels = level_push_currents(folder)
    pushes, slices = push_currents(folder, PUSHES), push_currents(folder, EXTRACTED_PUSHES)
    read = dc_resistances(folder, EXTRACTED_PUSHES)
    resistances = {name: read[f"extracted_{name}"] for name in SLICES}
    inner = push_currents(folder, INNER_PUSHES)

    # Preset runs
    jobs = {"nominal": transient(extracted, "nominal", middle, moves, power=True,
                                 probes=[node for node, _, _ in slices.values()]),
            "tune_up": transient(extracted, "tune_up", middle + TUNE_STEP, moves),
            "tune_down": transient(extracted, "tune_down", middle - TUNE_STEP, moves),
            **{name: transient(extracted, name, middle, moves, currents) for name, currents in levels.items()},
            **{name: transient(extracted, name, middle, moves, [push]) for name, push in pushes.items()},
            "schematic_nominal": transient(schematic, "schematic_nominal", middle, inner_moves,
                                           probes=[node for node, _, _ in inner.values()])}
    for name, push in slices.items():
        jobs[f"{name}_push"] = transient(extracted, f"{name}_push", middle, moves, [push], probes=push[:1])
    for name, push in inner.items():
        jobs[f"{name}_push"] = transient(schematic, f"{name}_push", middle, inner_moves, [push], probes=push[:1])
    run_jobs(folder, jobs)

    # Measure
    nominal = oscillation(folder)
    f0, kvco, k_levels = nominal["f0"], nominal["kvco"], nominal["k_levels"]
    q_loop, q_port, noise_factor = tank_figures(folder, nominal)
    tank = leeson(f0, q_port, noise_factor, nominal["winding_loss"], nominal["port_power"], kelvin)
    fm = fm_figures(folder, kvco, k_levels, nominal["k_nbias"], list(resistors.values()))
    tail = inner_pushes(folder)
    gates = slice_pushes(inner_pushes(folder, EXTRACTED_PUSHES, "nominal"), k_levels)
    print(f"schematic pushes: four tails {4 * tail['tail'] / 1e9:.3f} GHz/V"
          f" against nbias's {nominal['k_nbias'] / 1e9:.3f} on the extracted core")
    fm.update(inner_figures(folder, tail))
    fm["pn_gate_r_dbc"] = gate_figures(folder, resistances, gates, kvco, kelvin)

    # Total of the tank and the bias lines, the levels as their power sum
    order = ["pn_levels_dbc", "pn_gate_r_dbc", "pn_nbias_dbc", "pn_tail_r_dbc", "pn_tune_dbc", "pn_flicker_dbc",
             "pn_rest_dbc"]
    own = [tank] + [fm[name] for name in order]
    note = {"pn_levels_dbc": "  (power sum of the three levels)",
            "pn_gate_r_dbc": "  (cell ip's six slice resistors, each one's noise on all 24 slice gates and tune"
                             " with sign, counted for four cells; noise and pushes from the extracted core)",
            "pn_tail_r_dbc": "  (noise and push of one cell's tail gate from the schematic core)",
            "ktail_ghz_per_v": "  (schematic core)"}
    figures = [("f0_ghz", f0 / 1e9), ("kvco_ghz_per_v", kvco / 1e9),
               *[(f"kvgb{number}_ghz_per_v", k_levels[number] / 1e9) for number in LEVELS],
               ("knbias_ghz_per_v", nominal["k_nbias"] / 1e9),
               *[(f"kslice_{name}_ghz_per_v", gates[name] / 1e9) for name in SLICES],
               ("ktail_ghz_per_v", tail["tail"] / 1e9),
               ("q_loop", q_loop), ("q_loaded", q_port),
               ("noise_factor", noise_factor * nominal["winding_loss"] / nominal["port_power"]),
               ("ps_mw", nominal["port_power"] * 1e3), ("winding_loss_mw", nominal["winding_loss"] * 1e3),
               ("pn_leeson_dbc", tank), *[(f"pn_level{number}_dbc", fm[f"pn_level{number}_dbc"]) for number in LEVELS],
               *[(name, fm[name]) for name in order],
               ("pn_1mhz_dbc", measure.combine_dbc(own)), ("pn_vtune_feed_dbc", fm["pn_vtune_feed_dbc"]),
               ("pn_with_feed_dbc", measure.combine_dbc(own, fm["pn_vtune_feed_dbc"]))]

    print("estimates from .noise at the operating point and Leeson's formula, not a periodic noise analysis")
    for name, value in figures:
        print(f"{name} = {value:.5g}{note.get(name, '')}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"pnoise failed: {error}")
