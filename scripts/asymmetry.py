#!/usr/bin/env python3
# Link pair asymmetry runs

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "asymmetry"
RECORD = ROOT / "doc" / "records" / "asymmetry.csv"

VARIANTS = ("drawn", "cmim", "no_resistor", "cmim_no_resistor", "cmim_pi")
ROTATIONS = (1, -1)
STEPS = (0, 2, 4)
MID_STEP = 2
ROWS = ("rotation_forward_grows", "rotation_reverse_decays")
COPIED = ("design", "benches", "scripts", "signoff")
CORE = Path("design") / "qvco_core.spice"

SIZE_GRID_UM = 0.005
SIZE_TOLERANCE = 0.02

SCHEMATIC_NOTE = ("Every run uses the schematic core (--schematic): the extracted core is flat and"
                  " renumbered, so its link pairs cannot be swapped.")

# Link copy at the bias of xlink1
# The copy's drain and gate follow the core's operating point through unit-gain
# E sources, which never load the core, so the AC drive reaches the copy alone.
LINK_DECK = """mudqvco link pair capacitance

.include ../design/mudqvco.spice
.include harness.spice

.param vtune_index = {vtune_step}
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 4}
vtune_src vtune_drive 0 {vtune_v}

* one link copy at the bias of xlink1
edrain drain_bias 0 xdut.d_ip 0 1
vdrive link_drain drain_bias dc 0 ac 1
egate gate_bias 0 xdut.g_qn 0 1
vsense link_gate gate_bias dc 0
xrmiddle vdd link_middle 0 rhigh w=0.5u l=6.5u
xlink vdd 0 link_drain link_gate link_middle qvco_link

.control
op
echo "bias_drain_v = $&v(xdut.d_ip)"
echo "bias_gate_v = $&v(xdut.g_qn)"
echo "bias_middle_v = $&v(xdut.m1)"
echo "copy_middle_v = $&v(link_middle)"

* series impedance from the current that leaves the gate side
ac lin 1 8e9 8e9
let impedance = 1 / i(vsense)
let series_ff = -1e15 / (2 * pi * 8e9 * imag(impedance))
let series_ohm = real(impedance)
let shunt_drain_ff = 1e15 * imag(-i(vdrive) - i(vsense)) / (2 * pi * 8e9)
echo "link_series_ff = $&series_ff"
echo "link_series_ohm = $&series_ohm"
echo "link_shunt_drain_ff = $&shunt_drain_ff"

* shunt at the gate side, driven from there
alter @vdrive[acmag] = 0
alter @vsense[acmag] = 1
ac lin 1 8e9 8e9
let shunt_gate_ff = 1e15 * imag(-i(vdrive) - i(vsense)) / (2 * pi * 8e9)
echo "link_shunt_gate_ff = $&shunt_gate_ff"
rusage totalcputime
.endc

.end
"""

LINK_CONFIG = """# Link capacitance at the core's bias, written by scripts/asymmetry.py
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an LC oscillator has no timing arcs"

[library]
cells = ["qvco_core", "tail_mirror", "varactor_bias", "cml_buffer"]
schematic = "design/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "link"
deck = "benches/link.sp"
"""

LINK_FIGURES = ("bias_drain_v", "bias_gate_v", "bias_middle_v", "copy_middle_v", "link_series_ff", "link_series_ohm",
                "link_shunt_drain_ff", "link_shunt_gate_ff")


class AsymmetryError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise AsymmetryError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise AsymmetryError(f"{what}: not finite: {text!r}")
    return value


# Figures printed by signoff

def read_growth(path, corners, rotations=ROTATIONS, steps=STEPS):
    """Growth in 1/ns of each (corner, rotation, Vtune step) from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise AsymmetryError(f"{path}: no such file")
    with path.open(newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise AsymmetryError(f"{path}: not a values.csv of signoff sim, or empty")

    growth = {}
    for row in rows:
        if row["row"] not in ROWS:
            continue
        where = row["where"].split()
        settings = dict(word.split("=", 1) for word in where[1:] if "=" in word)
        if len(where) != 3 or set(settings) != {"rotation", "vtune_step"}:
            raise AsymmetryError(f"{path}: unexpected place {row['where']!r}")
        if row["unit"] != "1/ns" or row["netlist"] != "schematic":
            raise AsymmetryError(f"{path}: {row['where']} is in {row['unit']!r} on {row['netlist']!r},"
                                 " not 1/ns on the schematic")
        key = (where[0], round(number(settings["rotation"], path)), round(number(settings["vtune_step"], path)))
        value = number(row["value"], f"{path}: {row['where']}")

        # Both rows judge the same figure, so they must agree
        if key in growth and growth[key] != value:
            raise AsymmetryError(f"{path}: {row['where']} reads {growth[key]} and {value}")
        growth[key] = value

    missing = [key for key in ((corner, rotation, step) for corner in corners for rotation in rotations
                               for step in steps) if key not in growth]
    if missing:
        raise AsymmetryError(f"{path}: no growth at " + ", ".join(
            f"{corner} rotation={rotation} vtune_step={step}" for corner, rotation, step in missing))
    return growth


def read_printed(text, corners, rotations=ROTATIONS, steps=STEPS):
    """Figures of each (corner, rotation, Vtune step) from the lines that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        place, colon, figures = line.partition(": ")
        words = place.split()
        if not colon or words[:1] != ["rotation"] or "=" not in figures:
            continue
        settings = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if len(words) != 4 or set(settings) != {"rotation", "vtune_step"}:
            raise AsymmetryError(f"unexpected place {place!r}")
        key = (words[1], round(number(settings["rotation"], place)), round(number(settings["vtune_step"], place)))
        pairs = [figure.split("=", 1) for figure in figures.split(", ")]
        if any(len(pair) != 2 for pair in pairs):
            raise AsymmetryError(f"garbled figures at {place}: {figures!r}")
        found[key] = {name: number(value, f"{place}: {name}") for name, value in pairs}

    missing = [key for key in ((corner, rotation, step) for corner in corners for rotation in rotations
                               for step in steps) if "seed_mv" not in found.get(key, {})]
    if missing:
        raise AsymmetryError("no seed_mv printed at " + ", ".join(
            f"{corner} rotation={rotation} vtune_step={step}" for corner, rotation, step in missing))
    return found


def read_link(path):
    """Figures that the link deck printed in its ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise AsymmetryError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in LINK_FIGURES:
            found[name.strip()] = number(value.strip(), f"{path}: {name.strip()}")
    missing = [name for name in LINK_FIGURES if name not in found]
    if missing:
        raise AsymmetryError(f"{path}: no {', '.join(missing)}")
    if found["link_series_ff"] <= 0:
        raise AsymmetryError(f"{path}: link reads {found['link_series_ff']} fF, not a capacitance")
    return found


# Share arithmetic

def differences(growth, corner, steps=STEPS):
    """Forward growth, reverse growth and forward minus reverse at each Vtune step."""
    result = {}
    for step in steps:
        forward, reverse = growth[(corner, 1, step)], growth[(corner, -1, step)]
        result[step] = (forward, reverse, forward - reverse)
    return result


def share_removed(drawn, variant):
    """Share of the drawn design's difference that a variant no longer shows."""
    if not (math.isfinite(drawn) and math.isfinite(variant)):
        raise AsymmetryError(f"difference not finite: {drawn}, {variant}")
    if drawn <= 0:
        raise AsymmetryError(f"the drawn design's difference is {drawn:+.3f} /ns, so it does not favour I before Q")
    return (drawn - variant) / drawn


def largest_share(shares):
    """Vtune step and share where a variant removes the most of the drawn difference."""
    if not shares:
        raise AsymmetryError("no shares to compare")
    step = max(shares, key=lambda key: shares[key])
    return step, shares[step]


# cap_cmim sizing from the kit's model

def cmim_densities(model_text, corner_text, section="cap_typ"):
    """Area (F/um^2) and perimeter (F/um) capacitance of cap_cmim."""
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text, re.M | re.I)
    if not model:
        raise AsymmetryError("no cmim_core model in the capacitor library")
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s)]+)", model.group(1)))
    fields = {key.upper(): value for key, value in fields.items()}
    if "CJ" not in fields or "CJSW" not in fields:
        raise AsymmetryError("cmim_core has no CJ or CJSW")

    # Resolve CJ through the corner's parameter where it names one
    area = fields["CJ"]
    if re.fullmatch(r"[A-Za-z_]\w*", area):
        block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", corner_text, re.M | re.I | re.S)
        if not block:
            raise AsymmetryError(f"no section {section} in the capacitor corners")
        parameter = re.search(rf"^\.param\s+{area}\s*=\s*([^\s]+)", block.group(1), re.M | re.I)
        if not parameter:
            raise AsymmetryError(f"section {section} does not set {area}")
        area = parameter.group(1)
    return number(area, "cmim CJ"), number(fields["CJSW"], "cmim CJSW")


def cmim_capacitance(side_um, area_density, perimeter_density):
    return area_density * side_um ** 2 + perimeter_density * 4 * side_um


def cmim_side_um(capacitance, area_density, perimeter_density, grid=SIZE_GRID_UM):
    """Side of a square cap_cmim of the given capacitance, on the layout grid."""
    if capacitance <= 0 or area_density <= 0 or perimeter_density < 0:
        raise AsymmetryError(f"cannot size {capacitance} F at {area_density} F/um^2, {perimeter_density} F/um")
    perimeter = 4 * perimeter_density
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area_density * capacitance)) / (2 * area_density)
    return round(side / grid) * grid


def size_error(measured, wanted):
    if wanted == 0:
        raise AsymmetryError("nothing to compare the cap_cmim with")
    return measured / wanted - 1


# Variants of the core

def link_lines(text):
    """Line numbers of xrloss, xca and xcb inside qvco_link."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "qvco_link"]]
    if len(start) != 1:
        raise AsymmetryError("the core holds no single qvco_link")
    end = next((index for index in range(start[0], len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise AsymmetryError("qvco_link has no .ends")
    found = {}
    for name in ("xrloss", "xca", "xcb"):
        places = [index for index in range(start[0], end) if lines[index].split()[:1] == [name]]
        if len(places) != 1:
            raise AsymmetryError(f"qvco_link holds {len(places)} lines of {name}")
        found[name] = places[0]
    return lines, found


def variant_core(text, variant, sides=None):
    """Core text with the links of one variant.

    sides holds the cap_cmim sides in um: series, and shunt_drain and shunt_gate
    for the pi variant, whose shunts go to vdd like the pair's gate-to-well capacitance.
    """
    lines, found = link_lines(text)
    if variant not in VARIANTS:
        raise AsymmetryError(f"unknown variant {variant}")
    if variant in ("no_resistor", "cmim_no_resistor"):
        lines[found["xrloss"]] = "rshort drain drain_side 1m ; link resistor shorted"
    if variant.startswith("cmim"):
        needed = ("series", "shunt_drain", "shunt_gate") if variant == "cmim_pi" else ("series",)
        if sides is None or any(name not in sides for name in needed):
            raise AsymmetryError(f"variant {variant} needs the cap_cmim sides {', '.join(needed)}")
        lines[found["xca"]] = f"xcpair drain_side gate cap_cmim w={sides['series']:.3f}u l={sides['series']:.3f}u ; pair as one cap_cmim"
        lines[found["xcb"]] = "* middle left on its feed alone"
        if variant == "cmim_pi":
            lines[found["xcb"]] = (
                f"xcdrain drain_side vdd cap_cmim w={sides['shunt_drain']:.3f}u l={sides['shunt_drain']:.3f}u ; pair's shunt\n"
                f"xcgate gate vdd cap_cmim w={sides['shunt_gate']:.3f}u l={sides['shunt_gate']:.3f}u ; pair's shunt")
    return "\n".join(lines) + "\n"


def prepare(variant, sides=None):
    folder = BUILD / variant
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)

    # Apply the variant to the core copy, add the link deck
    core = folder / CORE
    core.write_text(variant_core(core.read_text(), variant, sides))
    (folder / "benches" / "link.sp").write_text(LINK_DECK)
    (folder / "signoff" / "link.toml").write_text(LINK_CONFIG)
    return folder


# Runs

def signoff(folder, arguments, log_name):
    command = ["signoff", "sim"] + arguments
    print(f"{folder.relative_to(ROOT)}: {' '.join(command)}", flush=True)
    with (folder / log_name).open("w") as log:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            print(f"  {line}")

    # Missed rows exit 1 and are expected, since both rotations run under both rows
    if result.returncode not in (0, 1):
        raise AsymmetryError(f"{folder.name}: signoff sim exited with {result.returncode}")
    return result.stdout


def measure_link(folder):
    signoff(folder, ["signoff/link.toml", "link", "--schematic", "--corner", "tt", "--at", f"vtune_step={MID_STEP}",
                     "-j", "1", "--out", "build/signoff/link"], "link.log")
    logs = sorted((folder / "build" / "signoff" / "link" / "spec" / "link").glob("*/run.log"))
    if len(logs) != 1:
        raise AsymmetryError(f"{folder.name}: expected one link run, found {len(logs)}")
    figures = read_link(logs[0])
    print(f"  {folder.name}: link {figures['link_series_ff']:.2f} fF in series with {figures['link_series_ohm']:.1f} ohm,"
          f" shunt {figures['link_shunt_drain_ff']:.2f} and {figures['link_shunt_gate_ff']:.2f} fF,"
          f" drain {figures['bias_drain_v']:.4f} V, gate {figures['bias_gate_v']:.4f} V,"
          f" middle {figures['bias_middle_v']:.4f} V (copy {figures['copy_middle_v']:.4f} V)")
    return figures


def rotation_arguments(corners, out):
    return ["signoff/mudqvco.toml", "rotation", "--schematic", "--corner", ",".join(corners),
            "--at", "rotation=" + ",".join(str(rotation) for rotation in ROTATIONS),
            "--at", "vtune_step=" + ",".join(str(step) for step in STEPS), "-j", "2"] + (["--out", out] if out else [])


def run_rotation(folder, corners, out, log_name):
    """Growth and printed figures of each run at the given corners, or None and the reason."""
    printed = signoff(folder, rotation_arguments(corners, out), log_name)
    values = folder / (out or "build/signoff/mudqvco.sim.rotation") / "spec" / "values.csv"
    try:
        return (read_growth(values, corners), read_printed(printed, corners)), None
    except AsymmetryError as problem:
        failures = [line for line in printed.splitlines()
                    if line.startswith("rotation ") and "growth_per_ns=" not in line]
        reason = failures[0] if failures else str(problem)
        print(f"  {folder.name}: no growth figures: {reason}")
        return None, reason


# Report

def summarize(results, corners):
    """Print each variant's growth and share, and return the record rows and whether all ran."""
    records, complete = [], True
    for corner in corners:
        print(f"\n{corner}, schematic core: growth in 1/ns, forward (I leading Q), reverse, forward minus reverse,"
              " seeds in mV")
        drawn = results[("drawn", corner)][0]
        base = differences(drawn[0], corner) if drawn else None
        shares = {}
        for variant in VARIANTS:
            measured, reason = results[(variant, corner)]
            if measured is None:
                complete = False
                print(f"  {variant:17s} not measured: {reason}")
                records.extend([variant, corner, step, "", "", "", "", "", "", "not measured"] for step in STEPS)
                continue
            growth, printed = measured
            for step, (forward, reverse, difference) in differences(growth, corner).items():
                seeds = [printed[(corner, rotation, step)]["seed_mv"] for rotation in ROTATIONS]
                line = (f"  {variant:17s} step {step}: {forward:+7.3f} {reverse:+7.3f} {difference:+7.3f}"
                        f"   seeds {seeds[0]:5.1f} {seeds[1]:5.1f}")
                share_text = ""
                if base and variant != "drawn":
                    share = share_removed(base[step][2], difference)
                    shares.setdefault(variant, {})[step] = share
                    share_text = f"{share * 100:.1f}"
                    line += f"   {share_text} % of the drawn difference removed"
                print(line)
                records.append([variant, corner, step, f"{forward:.4g}", f"{reverse:.4g}", f"{difference:.4g}",
                                share_text, f"{seeds[0]:.4g}", f"{seeds[1]:.4g}", "measured"])
        for variant, by_step in shares.items():
            step, share = largest_share(by_step)
            print(f"  {variant} removes at most {share * 100:.1f} % of the drawn difference (step {step})")
    return records, complete


def write_record(records, path=RECORD):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["variant", "corner", "vtune_step", "forward_per_ns", "reverse_per_ns", "difference_per_ns",
                         "share_removed_pct", "forward_seed_mv", "reverse_seed_mv", "status"])
        writer.writerows(records)
    print(f"\nwrote {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rotation growth with the link pairs and resistors swapped out")
    parser.add_argument("--extra-corners", default="ss_hot,ff_cold",
                        help="corners run after tt, with commas between them; empty for none")
    options = parser.parse_args(argv)
    extra = [corner for corner in options.extra_corners.split(",") if corner]
    print(SCHEMATIC_NOTE, flush=True)

    try:
        # Measure the link and the pair alone at mid-tune bias
        links = {variant: measure_link(prepare(variant)) for variant in ("drawn", "no_resistor")}
        if "PDK_ROOT" not in os.environ:
            raise AsymmetryError("PDK_ROOT is not set")
        pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        area, perimeter = cmim_densities((pdk / "capacitors_mod.lib").read_text(), (pdk / "cornerCAP.lib").read_text())
        print(f"cap_cmim from the kit: {area * 1e15:.3g} fF/um^2 and {perimeter * 1e18:.3g} aF/um")

        # Size the cap_cmim, series from the link, shunts from the pair alone
        targets = {"series": links["drawn"]["link_series_ff"], "shunt_drain": links["no_resistor"]["link_shunt_drain_ff"],
                   "shunt_gate": links["no_resistor"]["link_shunt_gate_ff"]}
        sides = {}
        for name, target in targets.items():
            sides[name] = cmim_side_um(target * 1e-15, area, perimeter)
            print(f"{name} cap_cmim {sides[name]:.3f} um square: {cmim_capacitance(sides[name], area, perimeter) * 1e15:.2f} fF"
                  f" for {target:.2f} fF")

        # Check the sizes by the same run
        for variant in VARIANTS:
            if variant not in links:
                links[variant] = measure_link(prepare(variant, sides))
        checks = [("cmim", "link_series_ff")] + [("cmim_pi", name) for name in
                                                  ("link_series_ff", "link_series_ohm", "link_shunt_drain_ff", "link_shunt_gate_ff")]
        for variant, name in checks:
            error = size_error(links[variant][name], links["drawn"][name])
            print(f"{variant} {name} {links[variant][name]:.2f} against {links['drawn'][name]:.2f} for the pair, {error * 100:+.2f} %")
            if abs(error) > SIZE_TOLERANCE:
                raise AsymmetryError(f"{variant} {name} is {error * 100:+.1f} % off the pair, over {SIZE_TOLERANCE * 100:.0f} %")

        # Rotation runs, tt first
        results = {}
        for variant in VARIANTS:
            results[(variant, "tt")] = run_rotation(BUILD / variant, ["tt"], None, "rotation_tt.log")
        for variant in VARIANTS if extra else ():
            measured = run_rotation(BUILD / variant, extra, "build/signoff/corners", "rotation_corners.log")
            results.update({(variant, corner): measured for corner in extra})

        records, complete = summarize(results, ["tt"] + extra)
    except AsymmetryError as problem:
        sys.exit(f"asymmetry.py: {problem}")
    write_record(records)
    print(SCHEMATIC_NOTE)
    if not complete:
        sys.exit("asymmetry.py: a variant gave no growth figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
