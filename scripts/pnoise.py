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
PARALLEL = 3

# Forward rotation, I leading Q, around the ring I+, Q-, I-, Q+
PHASES = {"ip": 0, "qp": -90, "in": 180, "qn": 90}
TANK_NETS = [f"{side}_{cell}" for side in "dg" for cell in PHASES]

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|too many iterations|no such command|is not a valid|"
                    r"^undefined parameter|unable to open|too (few|many) parameters", re.I | re.M)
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


def deck(title, environment, body, control, sides=""):
    top = top_level((ROOT / "design/mudqvco.spice").read_text(), sides)
    return (f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n"
            f"{top}\n.include {ROOT / 'benches/harness.spice'}\n"
            f".include {ROOT / 'benches/kicks.spice'}\n.param kick = 1\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def transient(environment, name, vtune, push, power=False):
    # Give only the power run its port sources, since they slow the operating point up to tenfold
    sides = "dg" if power else ""
    nodes = " ".join(f"v(xdut.g_{cell}) v(xdut.d_{cell})" for cell in PHASES) + " v(xdut.vgb) v(xdut.tune)"
    nodes += "".join(f" i(vport_{side}_{cell})" for cell in PHASES for side in sides)
    body = f"vtune_src vtune_drive 0 {vtune:.6f}\nipush 0 xdut.vgb {push:g}\n{port_sources(sides)}"
    control = (f"save {nodes}\ntran 2p 8n 0 2p\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {name}.txt {nodes}")
    return deck(f"mudqvco phase noise, {name}", environment, body, control, sides)


def small_signal(environment, vtune):
    # Cut each winding at its d end and drive the four cuts in the forward rotation.
    # A winding is a series branch from d to g, so a second cut at g would break the same branch twice.
    # The links and the tail cross-coupling join port nets inside qvco_core and stay closed, so the
    # return ratio is that of the ring closing through its windings.
    sources = port_sources("d", injected=True)

    # Allow 500 DC iterations because the symmetric core's operating point often needs more than 100.
    # The noise runs need a source with an AC value, and vnoise_ref drives nothing.
    body = (f"vtune_src vtune_drive 0 {vtune:.6f}\n{sources}\n"
            "vnoise_ref noise_ref 0 dc 0 ac 1\n.options itl1=500")

    def switch(source, value):
        return "\n".join(f"alter @{source}_{cell}[acmag] = {value}" for cell in PHASES)

    # Each noise run makes two plots, so the densities land in noise1, 3 and 5.
    low = f"lin 3 {OFFSET * 0.99:g} {OFFSET * 1.01:g} 1"
    probe = "v(xdut.d_ip_core) v(xdut.d_ip) i(vinject_ip)"
    control = "\n".join([
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
        f"noise v(xdut.tune) vnoise_ref {low}", "setplot noise1", "write noise_tune.raw",
        f"noise v(xdut.vgb) vnoise_ref {low}", "setplot noise3", "write noise_vgb.raw",
        "noise v(xdut.d_ip, xdut.d_in) vnoise_ref lin 31 6.5e9 9.5e9 1", "setplot noise5", "write noise_tank.raw",
        switch("vinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_voltage.txt {probe}",
        switch("vinject", 0), switch("iinject", 1), "ac lin 801 6e9 10e9", f"wrdata loop_current.txt {probe}"])
    return deck("mudqvco phase noise, small signal", environment, body, control, "d")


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


def column(waves, name, path):
    if name not in waves:
        raise measure.MeasureError(f"{path}: no vector {name}")
    return waves[name]


def settled(path, series_loss=None):
    """Frequency, mean levels and winding amplitudes over the last whole cycles.

    With the windings' series loss in ohm, also the RF power out of the core's
    tank ports and the ohmic loss of the windings, both in W.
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
              "tune": mean(column(waves, "v(xdut.tune)", path)), "amplitudes": []}
    for cell in PHASES:
        gate, drain = (column(waves, f"v(xdut.{side}_{cell})", path) for side in "gd")
        result["amplitudes"].append(measure.peak_to_peak(t, gate - drain, start) / 2)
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


def loop_gain(folder):
    voltage_path, current_path = folder / "loop_voltage.txt", folder / "loop_current.txt"
    voltage, current = measure.load_waves(voltage_path), measure.load_waves(current_path)
    tv = column(voltage, "v(xdut.d_ip_core)", voltage_path) / column(voltage, "v(xdut.d_ip)", voltage_path)
    through = column(current, "i(vinject_ip)", current_path)
    return voltage["frequency"], measure.double_injection_gain(tv, -(1 - through) / through)


# Steps

def run_all(folder, environment, middle):
    jobs = {"small_signal": small_signal(environment, middle),
            "nominal": transient(environment, "nominal", middle, 0, power=True),
            "tune_up": transient(environment, "tune_up", middle + TUNE_STEP, 0),
            "tune_down": transient(environment, "tune_down", middle - TUNE_STEP, 0),
            "vgb_push": transient(environment, "vgb_push", middle, PUSH)}
    print(f"running {len(jobs)} ngspice jobs, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(lambda job: simulate(folder, *job), jobs.items()))


def oscillation(folder):
    tank = tank_parameters()
    nominal = settled(folder / "nominal.txt", tank["r"])
    up, down, push = (settled(folder / f"{name}.txt") for name in ("tune_up", "tune_down", "vgb_push"))
    nominal["kvco"] = (up["f0"] - down["f0"]) / (up["tune"] - down["tune"])
    nominal["k_vgb"] = (push["f0"] - nominal["f0"]) / (push["vgb"] - nominal["vgb"])
    print("winding amplitudes " + ", ".join(f"{value * 1e3:.0f}" for value in nominal["amplitudes"])
          + f" mV, winding loss {nominal['winding_loss'] * 1e3:.3f} mW"
          f" of {nominal['port_power'] * 1e3:.3f} mW out of the core's tank ports")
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


def leeson(f0, q_loaded, noise_factor, winding_loss, port_power, kelvin):
    # Refer F, Ps and Q to the loss outside the cut, the windings and buffer inputs that the core's ports feed.
    # The core's own losses, mostly in its links, sit on the core side of the cut with its devices, so they
    # count in its gain and noise, not in Ps. F moves from the windings to the ports by the windings' share.
    share = winding_loss / port_power
    if not 0 < share < 1:
        raise measure.MeasureError(f"winding loss is {share:.3g} of the RF power out of the core's ports")
    return measure.leeson_dbc(f0, q_loaded, noise_factor * share, port_power, OFFSET, kelvin)


def fm_figures(folder, kvco, k_vgb):
    _, tune = noise_densities(folder / "noise_tune.raw", OFFSET)
    _, vgb = noise_densities(folder / "noise_vgb.raw", OFFSET)

    # Group by place, since the extracted core's devices are renumbered
    divider = part(vgb, r"n\.xdut\.xvbias\.xr(top|bottom)\.nr1")
    core = part(vgb, r"\w+\.xdut\.xcore\..*")
    if divider <= 0 or core <= 0:
        raise measure.MeasureError("noise_vgb.raw: no noise at vgb from the divider or from the core")
    densities = {"tune on chip": part(tune, r"\w+\.xdut\..*"), "tune feed": part(tune, "rtune"),
                 "vgb from divider": divider, "vgb from core": core,
                 "vgb from rest of the IP": part(vgb, r"\w+\.xdut\..*") - divider - core}
    print("1 MHz densities in nV/rtHz: " + ", ".join(f"{name} {math.sqrt(max(value, 0)) * 1e9:.2f}"
                                                     for name, value in densities.items()))

    # Noise on vgb moves all eight tuning capacitor gates together, which is what k_vgb measures.
    # A gate resistor's noise on its own gate alone is out of reach, and its share on vgb counts with the core.
    return {"pn_fm_tune_dbc": measure.fm_density_dbc(kvco, densities["tune on chip"], OFFSET),
            "pn_fm_bias_dbc": measure.fm_density_dbc(k_vgb, divider, OFFSET),
            "pn_fm_rest_dbc": measure.fm_density_dbc(k_vgb, core + densities["vgb from rest of the IP"], OFFSET),
            "pn_vtune_feed_dbc": measure.fm_density_dbc(kvco, densities["tune feed"], OFFSET)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spice_init(folder)

    # Simulate, then measure
    run_all(folder, environment, float(os.environ["SIGNOFF_VDD"]) / 2)

    nominal = oscillation(folder)
    f0 = nominal["f0"]
    q_loaded, noise_factor = tank_figures(folder, f0)
    tank = leeson(f0, q_loaded, noise_factor, nominal["winding_loss"], nominal["port_power"], kelvin)
    fm = fm_figures(folder, nominal["kvco"], nominal["k_vgb"])
    own = [tank, fm["pn_fm_tune_dbc"], fm["pn_fm_bias_dbc"], fm["pn_fm_rest_dbc"]]

    print("estimates from .noise at the operating point and Leeson's formula, not a periodic noise analysis")
    for name, value in [("f0_ghz", f0 / 1e9), ("kvco_ghz_per_v", nominal["kvco"] / 1e9),
                        ("kvgb_ghz_per_v", nominal["k_vgb"] / 1e9), ("q_loaded", q_loaded),
                        ("noise_factor", noise_factor), ("ps_mw", nominal["winding_loss"] * 1e3),
                        ("rf_power_mw", nominal["port_power"] * 1e3), ("pn_leeson_dbc", tank), *fm.items(),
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
