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
WINDOW = 3e-9
TUNE_STEP = 25e-3
PUSH = 1e-6
GATE_RESISTORS = 8
PARALLEL = 3

# Forward rotation, I leading Q, around the ring I+, Q-, I-, Q+
PHASES = {"ip": 0, "qp": -90, "in": 180, "qn": 90}

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|too many iterations|no such command|is not a valid|"
                    r"^undefined parameter|unable to open|too (few|many) parameters", re.I | re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1)


def tank_parameters():
    text = (ROOT / "design/transformer.spice").read_text()
    line = re.search(r"^\.subckt transformer .*params:(.*)$", text, re.M | re.I)
    if not line:
        raise measure.MeasureError("design/transformer.spice: no params on the transformer line")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[1]))
    return {name: spice_number(values[name]) for name in ("l", "k", "q")}


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not match:
        raise measure.MeasureError(f"no subcircuit {name} in the cell netlist")
    return match[0]


# Deck building

def top_level(core="qvco_core"):
    lines = (ROOT / "design/mudqvco.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    text, count = re.subn(r"^(xcore .*) qvco_core$", rf"\1 {core}", text, flags=re.M)
    if count != 1:
        raise measure.MeasureError("design/mudqvco.spice: expected one xcore line")
    return f".include {ROOT / 'design/transformer.spice'}\n{text}"


def open_core(netlist):
    # Every cell is cut at its device drains and driven in the forward rotation.
    # One cut in link 4 leaves each pair's own tail cross-coupling closed, so its return ratio never reaches 0 deg.
    cell = subcircuit(netlist, "qvco_cell").replace(".subckt qvco_cell", ".subckt qvco_open_cell", 1)
    cell = re.sub(r"^(xm[pn]\w*) drain ", r"\1 drain_dev ", cell, flags=re.M)
    cut = {kind: len(re.findall(rf"^xm{kind}\w* drain_dev ", cell, flags=re.M)) for kind in "pn"}
    uncut = re.findall(r"^xm\w* (?!drain_dev )", cell, flags=re.M)
    core = subcircuit(netlist, "qvco_core").replace(".subckt qvco_core", ".subckt qvco_open_core", 1)
    core, cells = re.subn(r" qvco_cell$", " qvco_open_cell", core, flags=re.M)
    if 0 in cut.values() or uncut or cells != 4:
        raise measure.MeasureError("qvco_cell or qvco_core has changed shape, the loop cut no longer fits")
    return f"{cell}\n{core}\n"


def deck(title, environment, body, control, core="qvco_core", extra=""):
    return (f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n{extra}"
            f"{top_level(core)}\n.include {ROOT / 'benches/harness.spice'}\n"
            f".include {ROOT / 'benches/kicks.spice'}\n.param kick = 1\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def transient(environment, name, vtune, push):
    nodes = " ".join(f"v(xdut.g_{cell}) v(xdut.d_{cell})" for cell in PHASES) + " v(xdut.vgb) v(xdut.tune)"
    cell_text = subcircuit(environment["netlist"].read_text(), "qvco_cell")
    names = {kind: re.findall(rf"^(xm{kind}\w*) drain ", cell_text, flags=re.M) for kind in "pn"}
    if not all(names.values()):
        raise measure.MeasureError("qvco_cell has no pMOS or no nMOS on its drain")
    devices = {cell: {kind: [f"@n.xdut.xcore.xcell_{cell}.{name}.nsg13_lv_{'pmos' if kind == 'p' else 'nmos'}[ids]"
                             for name in names[kind]] for kind in "pn"} for cell in PHASES}
    saved = " ".join(" ".join(group["p"] + group["n"]) for group in devices.values())
    lets = "\n".join(f"let device_{cell} = ({' + '.join(group['p'])}) - ({' + '.join(group['n'])})"
                     for cell, group in devices.items())
    body = f"vtune_src vtune_drive 0 {vtune:.6f}\nipush 0 xdut.vgb {push:g}"
    control = (f"save {nodes} {saved}\ntran 2p 8n 0 2p\n{lets}\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {name}.txt {nodes} {' '.join('device_' + cell for cell in PHASES)}")
    return deck(f"mudqvco phase noise, {name}", environment, body, control)


def small_signal(environment, vtune):
    sources = "".join(f"vinject_{cell} xdut.xcore.xcell_{cell}.drain_dev xdut.d_{cell} dc 0 ac 0 {phase}\n"
                      f"iinject_{cell} 0 xdut.xcore.xcell_{cell}.drain_dev dc 0 ac 0 {phase}\n"
                      for cell, phase in PHASES.items())
    # Allow 500 DC iterations because the symmetric core's operating point often needs more than 100.
    # The noise runs need a source with an AC value, and vnoise_ref drives nothing.
    body = (f"vtune_src vtune_drive 0 {vtune:.6f}\n{sources}"
            "vnoise_ref noise_ref 0 dc 0 ac 1\n.options itl1=500")

    def switch(source, value):
        return "\n".join(f"alter @{source}_{cell}[acmag] = {value}" for cell in PHASES)

    # Each noise run makes two plots, so the densities land in noise1, 3, 5 and 7.
    low = f"lin 3 {OFFSET * 0.99:g} {OFFSET * 1.01:g} 1"
    control = "\n".join([
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
        f"noise v(xdut.tune) vnoise_ref {low}", "setplot noise1", "write noise_tune.raw",
        f"noise v(xdut.vgb) vnoise_ref {low}", "setplot noise3", "write noise_vgb.raw",
        f"noise v(xdut.xcore.xcell_ip.gate_var) vnoise_ref {low}", "setplot noise5", "write noise_gate.raw",
        "noise v(xdut.d_ip, xdut.d_in) vnoise_ref lin 31 6.5e9 9.5e9 1", "setplot noise7", "write noise_tank.raw",
        switch("vinject", 1), "ac lin 801 6e9 10e9",
        "wrdata loop_voltage.txt v(xdut.xcore.xcell_ip.drain_dev) v(xdut.d_ip) i(vinject_ip)",
        switch("vinject", 0), switch("iinject", 1), "ac lin 801 6e9 10e9",
        "wrdata loop_current.txt v(xdut.xcore.xcell_ip.drain_dev) v(xdut.d_ip) i(vinject_ip)"])
    return deck("mudqvco phase noise, small signal", environment, body, control,
                core="qvco_open_core", extra=open_core(environment["netlist"].read_text()))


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


def noise_densities(path, frequency):
    """Total and per-device output noise in V^2/Hz, interpolated at frequency.

    A device's own total is the entry that its components (name_...) follow.
    """
    plot, names, data = load_raw(path)
    if plot != "Noise Spectral Density Curves" or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{path}: not a noise density plot")
    sweep = data[:, 0]
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= frequency <= sweep[-1]:
        raise measure.MeasureError(f"{path}: {frequency:.4g} Hz lies outside the sweep")
    row = [np.interp(frequency, sweep, column ** 2) for column in data.T]
    devices = {name[7:]: row[j] for j, name in enumerate(names[:-1])
               if name.startswith("onoise_") and names[j + 1].startswith(name + "_")}
    total = row[names.index("onoise_spectrum")]
    if abs(sum(devices.values()) / total - 1) > 0.01:
        raise measure.MeasureError(f"{path}: device densities do not add up to the total")
    return total, devices


def part(devices, pattern):
    return sum(value for name, value in devices.items() if re.fullmatch(pattern, name))


def settled(path):
    waves = measure.load_waves(path)
    t = waves["time"]
    start = t[-1] - WINDOW
    tank = waves["v(xdut.d_ip)"] - waves["v(xdut.d_in)"]
    f0 = measure.frequency(t, tank, start)

    # Average over whole cycles only
    edges = measure.crossings(t, tank, start)
    whole = (t >= edges[0]) & (t <= edges[-1])

    def mean(v):
        return np.trapezoid(v[whole], t[whole]) / (edges[-1] - edges[0])

    result = {"f0": f0, "vgb": mean(waves["v(xdut.vgb)"]), "tune": mean(waves["v(xdut.tune)"]),
              "amplitudes": [], "rf_power": 0.0}
    for cell in PHASES:
        winding = waves[f"v(xdut.g_{cell})"] - waves[f"v(xdut.d_{cell})"]
        result["amplitudes"].append(measure.peak_to_peak(t, winding, start) / 2)

        # Take the devices' RF output as the covariance of drain voltage and drain current
        drain, current = waves[f"v(xdut.d_{cell})"], waves[f"device_{cell}"]
        result["rf_power"] += mean(drain * current) - mean(drain) * mean(current)
    return result


def loop_gain(folder):
    voltage = measure.load_waves(folder / "loop_voltage.txt")
    current = measure.load_waves(folder / "loop_current.txt")
    tv = voltage["v(xdut.xcore.xcell_ip.drain_dev)"] / voltage["v(xdut.d_ip)"]
    through = current["i(vinject_ip)"]
    return voltage["frequency"], measure.double_injection_gain(tv, -(1 - through) / through)


# Steps

def run_all(folder, environment, middle):
    jobs = {"small_signal": small_signal(environment, middle),
            "nominal": transient(environment, "nominal", middle, 0),
            "tune_up": transient(environment, "tune_up", middle + TUNE_STEP, 0),
            "tune_down": transient(environment, "tune_down", middle - TUNE_STEP, 0),
            "vgb_push": transient(environment, "vgb_push", middle, PUSH)}
    print(f"running {len(jobs)} ngspice jobs, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda job: simulate(folder, *job), jobs.items()))


def oscillation(folder):
    nominal, up, down, push = (settled(folder / f"{name}.txt")
                               for name in ("nominal", "tune_up", "tune_down", "vgb_push"))
    tank = tank_parameters()
    parallel_loss = tank["q"] * 2 * math.pi * nominal["f0"] * tank["l"] * (1 + tank["k"])
    nominal["winding_power"] = sum(amplitude ** 2 / (2 * parallel_loss) for amplitude in nominal["amplitudes"])
    nominal["kvco"] = (up["f0"] - down["f0"]) / (up["tune"] - down["tune"])
    nominal["k_vgb"] = (push["f0"] - nominal["f0"]) / (push["vgb"] - nominal["vgb"])
    print("winding amplitudes " + ", ".join(f"{value * 1e3:.0f}" for value in nominal["amplitudes"])
          + f" mV, parallel loss {parallel_loss:.0f} ohm")
    print(f"vgb pushed by {(push['vgb'] - nominal['vgb']) * 1e3:.2f} mV"
          f" moves f by {(push['f0'] - nominal['f0']) / 1e6:.2f} MHz")
    return nominal


def tank_figures(folder, f0):
    # Read Q where the forward rotation's loop gain crosses 0 deg
    frequencies, gain = loop_gain(folder)
    crossing, q_loaded, magnitude = measure.loop_q(frequencies, gain, f0)
    print(f"forward loop gain crosses 0 deg at {crossing / 1e9:.4f} GHz, magnitude {magnitude:.3f}")
    if magnitude <= 1 or abs(crossing / f0 - 1) > 0.05:
        raise measure.MeasureError("the forward rotation's loop gain does not describe the oscillation at f0")

    # Compare all tank noise at f0 with the windings' share
    total, devices = noise_densities(folder / "noise_tank.raw", f0)
    winding = part(devices, r"r\.xdut\.xtank_[iq]\.rw[12]")
    if winding <= 0:
        raise measure.MeasureError("no noise from the winding loss resistors")
    return q_loaded, total / winding


def fm_figures(folder, kvco, k_vgb):
    _, tune = noise_densities(folder / "noise_tune.raw", OFFSET)
    _, gate = noise_densities(folder / "noise_gate.raw", OFFSET)
    vgb, _ = noise_densities(folder / "noise_vgb.raw", OFFSET)
    divider = part(gate, r"n\.xdut\.xvbias\.xr(top|bottom)\.nr1")
    densities = {"tune on chip": part(tune, r"\w+\.xdut\..*"), "tune feed": part(tune, "rtune"), "vgb": vgb,
                 "gate from divider": divider,
                 "gate from own resistor": part(gate, r"n\.xdut\.xcore\.xcell_ip\.xrg\.nr1"),
                 "gate from rest of the IP": part(gate, r"\w+\.xdut\..*") - divider
                 - part(gate, r"n\.xdut\.xcore\.xcell_\w+\.xr[gd]\.nr1")}
    print("1 MHz densities in nV/rtHz: " + ", ".join(f"{name} {math.sqrt(max(value, 0)) * 1e9:.2f}"
                                                     for name, value in densities.items()))

    # Every tuning capacitor gate is taken, by symmetry, to carry an eighth of k_vgb.
    # Noise that reaches the gates through vgb or the tank nodes moves all eight together.
    return {"pn_fm_tune_dbc": measure.fm_density_dbc(kvco, densities["tune on chip"], OFFSET),
            "pn_fm_bias_dbc": measure.combine_dbc(
                measure.fm_density_dbc(k_vgb, divider, OFFSET),
                measure.fm_density_dbc(k_vgb, densities["gate from own resistor"] / GATE_RESISTORS, OFFSET)),
            "pn_fm_rest_dbc": measure.fm_density_dbc(k_vgb, densities["gate from rest of the IP"], OFFSET),
            "pn_vtune_feed_dbc": measure.fm_density_dbc(kvco, densities["tune feed"], OFFSET)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spice_init(folder)

    # Simulate, then measure
    run_all(folder, environment, float(os.environ["SIGNOFF_VDD"]) / 2)

    nominal = oscillation(folder)
    f0, rf_power = nominal["f0"], nominal["rf_power"]
    q_loaded, noise_factor = tank_figures(folder, f0)

    # Leeson needs F, Ps and Q referred to the same loss. The loaded Q counts every
    # loss in the core, so F and Ps move from the windings to the devices' RF output.
    share = nominal["winding_power"] / rf_power
    if not 0 < share < 1:
        raise measure.MeasureError(f"winding power is {share:.3g} of the devices' RF output")
    leeson = measure.leeson_dbc(f0, q_loaded, noise_factor * share, rf_power, OFFSET, kelvin)
    fm = fm_figures(folder, nominal["kvco"], nominal["k_vgb"])
    own = [leeson, fm["pn_fm_tune_dbc"], fm["pn_fm_bias_dbc"], fm["pn_fm_rest_dbc"]]

    print("estimates from .noise at the operating point and Leeson's formula, not a periodic noise analysis")
    for name, value in [("f0_ghz", f0 / 1e9), ("kvco_ghz_per_v", nominal["kvco"] / 1e9),
                        ("kvgb_ghz_per_v", nominal["k_vgb"] / 1e9), ("q_loaded", q_loaded),
                        ("noise_factor", noise_factor), ("ps_mw", nominal["winding_power"] * 1e3),
                        ("rf_power_mw", rf_power * 1e3), ("pn_leeson_dbc", leeson), *fm.items(),
                        ("pn_1mhz_dbc", measure.combine_dbc(own)),
                        ("pn_with_feed_dbc", measure.combine_dbc(own, fm["pn_vtune_feed_dbc"]))]:
        print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"pnoise failed: {error}")
