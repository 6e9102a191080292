#!/usr/bin/env python3
# Long records on the fitted model

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import modelfit  # noqa: E402
import pnoise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/records"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PARALLEL = 4

SEQUENCE_POINTS = 101
KICK = 10e-6
MISMATCH_PERCENT = np.arange(-5, 5.5, 1.0)
MISMATCHES = {"mismatch_c": "Q tank C", "mismatch_l": "Q tank L", "mismatch_link": "link from Q into I"}

# Whole-circuit comparison of the mismatch record, Q transformer inductance in percent
TRANSISTOR_PERCENT = (-5, 0, 5)
COPIED = ("design", "benches", "scripts", "signoff", "layout", "tests", "Makefile")


class RecordError(ValueError):
    """A record that cannot be made."""


# Fitted models

def fitted(folder):
    """Model card and vdd of one corner of a model bench run."""
    card_path, header_path = Path(folder) / "model_card.spice", Path(folder) / "header.spice"
    if not card_path.is_file() or not header_path.is_file():
        raise RecordError(f"{folder}: no model card or header; run the model bench first")
    card = card_path.read_text().strip()
    if not card.startswith(".model fitted mudqvco "):
        raise RecordError(f"{card_path}: not a fitted mudqvco model card")

    # Reject a card from before the three tuning steps, whose step the model would ignore
    named = set(re.findall(r"(\w+)=", card))
    missing = [f"{kind}_step{level}" for level in modelfit.GATE_LEVELS for kind in "cvw"
               if f"{kind}_step{level}" not in named]
    if missing:
        raise RecordError(f"{card_path}: no {', '.join(missing)}; rerun the model bench")
    found = re.search(r"^\.param vdd\s*=\s*([\d.eE+-]+)", header_path.read_text(), re.M)
    if not found:
        raise RecordError(f"{header_path}: no vdd")
    return card, float(found[1])


def with_parameters(card, **values):
    for name, value in values.items():
        card += f" {name}={value:.6g}"
    return card


def run_model(folder, name, osdi, card, vdd, vtune):
    pnoise.simulate(folder, name, model.model_deck(osdi, card, vdd, vtune).replace("model.txt", f"{name}.txt"))
    return model.model_figures(folder / f"{name}.txt")


def run_all(folder, jobs):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: run_model(folder, *job), jobs))


def prepare(name):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pnoise.spice_init(folder)
    return folder, model.compile_model(folder)


# Transistor figures of the last sign-off run

def transistor_sequence(run, corner):
    """Lead of each Vtune step of the sequence bench, kick 1, from its post log."""
    leads = {}
    for step in range(5):
        log = Path(run) / "sequence" / f"{corner}_kick_1_vtune_step_{step}" / "post.log"
        if not log.is_file():
            raise RecordError(f"{log}: no sequence run")
        values = re.findall(r"^lead_deg = ([-\d.eE+]+)$", log.read_text(), re.M)
        if not values:
            raise RecordError(f"{log}: no lead_deg")
        leads[step] = float(values[0])
    return leads


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


# Records

def sequence(args):
    folder, osdi = prepare("sequence")
    rows, comparison = [], []
    for corner in CORNERS:
        card, vdd = fitted(Path(args.model) / corner)
        levels = np.linspace(0.1, vdd - 0.1, SEQUENCE_POINTS)
        print(f"{corner}: {len(levels)} model runs from {levels[0]:.2f} to {levels[-1]:.2f} V")
        results = run_all(folder, [(f"{corner}_{n}", osdi, card, vdd, level) for n, level in enumerate(levels)])

        # Start each point again from a Q pulse a quarter period ahead of the I pulse
        reverse = run_all(folder, [(f"{corner}_{n}_reverse", osdi,
                                    with_parameters(card, kick_q=KICK, kick=KICK, kick_q_delay=-0.25 / result["f"]),
                                    vdd, level) for n, (level, result) in enumerate(zip(levels, results))])
        for level, result, back in zip(levels, results, reverse):
            rows.append([corner, f"{level:.4f}", f"{result['f'] / 1e9:.4f}", f"{result['lead']:.3f}",
                         f"{back['lead']:.3f}"])
        leads = np.array([result["lead"] for result in results + reverse])
        print(f"{corner}: lead {leads.min():.2f} to {leads.max():.2f} deg from either start")

        # Compare with the extracted transistors at the sequence bench's steps 0, 2 and 4
        tune_levels, tune_frequencies, _, _ = figures.tune_steps(Path(args.run) / "tune" / corner)
        transistor = transistor_sequence(args.run, corner)
        for step in (0, 2, 4):
            level = 0.1 + step * (vdd - 0.2) / 4
            point = int(np.argmin(np.abs(levels - level)))
            tune_point = int(np.argmin(np.abs(tune_levels - level)))
            comparison.append([corner, f"{level:.3f}", f"{results[point]['lead']:.3f}", f"{transistor[step]:.3f}",
                               f"{results[point]['lead'] - transistor[step]:.3f}",
                               f"{results[point]['f'] / 1e9:.4f}", f"{tune_frequencies[tune_point]:.4f}",
                               f"{(results[point]['f'] / 1e9 / tune_frequencies[tune_point] - 1) * 100:.2f}"])
            print(f"{corner} {level:.2f} V: lead model {results[point]['lead']:.2f}, transistors {transistor[step]:.2f} deg;"
                  f" f model {results[point]['f'] / 1e9:.4f}, transistors {tune_frequencies[tune_point]:.4f} GHz")
    write_csv(args.out / "sequence_model.csv", ["corner", "vtune_v", "f_ghz", "lead_deg", "lead_reverse_start_deg"], rows)
    write_csv(args.out / "sequence_comparison.csv",
              ["corner", "vtune_v", "lead_model_deg", "lead_transistor_deg", "lead_difference_deg",
               "f_model_ghz", "f_transistor_ghz", "f_difference_pct"], comparison)


def slope(percent, errors):
    """Least-squares slope in degrees per percent."""
    percent, errors = np.asarray(percent, float), np.asarray(errors, float)
    if len(percent) < 2 or len(percent) != len(errors) or np.ptp(percent) == 0:
        raise RecordError("a slope needs two or more distinct points")
    return float(np.polyfit(percent, errors, 1)[0])


def mismatch(args):
    folder, osdi = prepare("mismatch")
    rows, slopes = [], []
    for corner in CORNERS:
        card, vdd = fitted(Path(args.model) / corner)
        for name, label in MISMATCHES.items():
            jobs = [(f"{corner}_{name}_{n}", osdi, with_parameters(card, **{name: value / 100}), vdd, vdd / 2)
                    for n, value in enumerate(MISMATCH_PERCENT)]
            results = run_all(folder, jobs)
            errors = [result["lead"] - 90 for result in results]
            for value, result, error in zip(MISMATCH_PERCENT, results, errors):
                rows.append([corner, name, f"{value:.1f}", f"{result['lead']:.3f}", f"{error:.3f}",
                             f"{result['f'] / 1e9:.4f}"])
            slopes.append([corner, name, f"{slope(MISMATCH_PERCENT, errors):.4f}"])
            print(f"{corner} {label}: quadrature error {errors[0]:+.2f} to {errors[-1]:+.2f} deg over "
                  f"{MISMATCH_PERCENT[0]:+.0f} to {MISMATCH_PERCENT[-1]:+.0f}%, slope {slopes[-1][2]} deg/%")
    write_csv(args.out / "mismatch_model.csv", ["corner", "mismatch", "percent", "lead_deg", "error_deg", "f_ghz"], rows)
    write_csv(args.out / "mismatch_slopes.csv", ["corner", "mismatch", "slope_deg_per_pct"], slopes)


def transistors(args):
    # Run the function bench at tt on copies whose Q transformer is mistuned
    inductance = pnoise.tank_parameters()["l"]
    rows = []

    def one(percent):
        folder = BUILD / f"transistors_l{percent:+d}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name in COPIED:
            target = folder / name
            (shutil.copytree if (ROOT / name).is_dir() else shutil.copy)(ROOT / name, target)
        top = folder / "design/mudqvco.spice"
        text, count = re.subn(r"^(xtank_q .* transformer)$", rf"\1 l={inductance * (1 + percent / 100):.4e}",
                              top.read_text(), flags=re.M)
        if count != 1:
            raise RecordError("design/mudqvco.spice: expected one xtank_q line")
        top.write_text(text)
        subprocess.run(["make", "-s", "merged"], cwd=folder, check=True, capture_output=True)
        done = subprocess.run(["signoff", "sim", "signoff/mudqvco.toml", "function", "--corner", "tt", "--samples", "0"],
                              cwd=folder, capture_output=True, text=True)
        (folder / "function.log").write_text(done.stdout + done.stderr)
        keys = ("quad_error_deg", "lead_fundamental_deg", "f_ghz")
        found = {key: re.findall(rf"\b{key}=([-\d.eE+]+)", done.stdout) for key in keys}
        if not all(found.values()):
            raise RecordError(f"{folder}: the function bench printed no quadrature error, fundamental lead"
                              f" or frequency; see function.log")
        print(f"Q winding {percent:+d}%: quadrature error {found['quad_error_deg'][0]} deg,"
              f" fundamentals' lead {found['lead_fundamental_deg'][0]} deg, f {found['f_ghz'][0]} GHz")
        return [percent] + [found[key][0] for key in keys]

    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(one, TRANSISTOR_PERCENT))
    write_csv(args.out / "mismatch_transistors.csv", ["l_percent", "quad_error_deg", "lead_fundamental_deg", "f_ghz"], rows)


def cards(args):
    # Wrap each corner's fitted card in a subcircuit with the macro's ports
    ports = "vdd vss iref vtune out_i0_p out_i0_n out_i1_p out_i1_n out_q0_p out_q0_n out_q1_p out_q1_n"
    folder = ROOT / "model/cards"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        card, vdd = fitted(Path(args.model) / corner)
        name = f"mudqvco_{corner}"
        text = (f"* mudqvco model card, {corner} at {vdd:g} V\n"
                f"* Generated by make cards (scripts/records.py) from the model bench run; do not edit.\n\n"
                f".subckt {name} {ports}\nnvco {ports} {name}_fit\n"
                f"{card.replace('.model fitted ', f'.model {name}_fit ', 1)}\n.ends {name}\n")
        (folder / f"{corner}.spice").write_text(text)
        print(f"wrote {folder / f'{corner}.spice'}")


def main():
    parser = argparse.ArgumentParser(description="Long records on the fitted model")
    parser.add_argument("record", choices=("sequence", "mismatch", "transistors", "cards"))
    parser.add_argument("--model", default=ROOT / "build/signoff/mudqvco.sim.model/spec/model",
                        help="model bench run with one folder a corner")
    parser.add_argument("--run", default=ROOT / "build/signoff/mudqvco/spec", help="sign-off run of the transistors")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/records")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    {"sequence": sequence, "mismatch": mismatch, "transistors": transistors, "cards": cards}[args.record](args)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, measure.MeasureError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"records failed: {error}")
