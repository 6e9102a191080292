#!/usr/bin/env python3
# Datasheet curves

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mudqvco.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# Kicks 1 and 2 give near-identical envelopes, so kick 2 is dashed over kick 1
KICK_STYLES = {1: ("C0", "-"), 2: ("C1", "--"), 3: ("C2", "-")}

SIZE = (6, 3.6)
DPI = 100

# Same split as measure.t90, so that the marked level is the one the row judges
SETTLE_FRACTION = 0.9
TAIL_FRACTION = 0.2


def limit(row, side):
    """A row's min or max from the locked limits."""
    with LIMITS.open("rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    if row not in rows or side not in rows[row]:
        raise MeasureError(f"{LIMITS}: no {side} for row {row}")
    return float(rows[row][side])


def netlist(folders):
    """Which qvco_core the runs in folders simulated, read from their cells.spice."""
    found = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file, so the netlist is unknown")
        text = path.read_text()
        if not re.search(r"^\.subckt\s+qvco_core\s", text, re.M | re.I):
            raise MeasureError(f"{path}: no qvco_core in the cells")
        extracted = re.search(r"^\*\s*qvco_core, extracted by ", text, re.M)
        found.add("extracted core" if extracted else "schematic core")
    if len(found) != 1:
        raise MeasureError(f"runs simulate {' and '.join(sorted(found)) or 'no core'}, expected one netlist")
    return found.pop()


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output} ({Path(output).stat().st_size / 1e3:.0f} kB)")


# Tuning and Kvco

def kvco(levels, frequencies):
    """Kvco between neighbouring Vtune levels, at their midpoints in rising Vtune.

    The slope is in the frequency's unit per volt.
    """
    try:
        levels = np.asarray(levels, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("Vtune levels and frequencies must be numbers") from None
    if levels.ndim != 1 or levels.shape != frequencies.shape:
        raise MeasureError("Vtune levels and frequencies must be 1-D of equal length")
    if len(levels) < 2:
        raise MeasureError("need two Vtune levels or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("NaN or infinite Vtune level or frequency")

    # Sort by Vtune and difference neighbours
    order = np.argsort(levels, kind="stable")
    levels, frequencies = levels[order], frequencies[order]
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise MeasureError("a Vtune level appears twice")
    return 0.5 * (levels[:-1] + levels[1:]), np.diff(frequencies) / steps


def tune_corners(folder, corners, suffix=""):
    curves = {}
    for corner in corners:
        print(f"reading {Path(folder) / (corner + suffix)}")
        levels, frequencies, _, _ = figures.tune_steps(Path(folder) / (corner + suffix))
        curves[corner] = (levels, frequencies)
    return curves, netlist(Path(folder) / (corner + suffix) for corner in corners)


def plot_tuning(arguments):
    curves, core = tune_corners(arguments.folder, arguments.corners, arguments.suffix)
    figure, axes = new_figure()

    # Draw each corner on the tuning band
    for corner, (levels, frequencies) in curves.items():
        print(f"{corner}: {frequencies.min():.3f} to {frequencies.max():.3f} GHz")
        axes.plot(levels, frequencies, marker="o", markersize=3, label=corner)
    low, high = limit("tuning_low", "max"), limit("tuning_high", "min")
    axes.axhspan(low, high, color="0.9", zorder=0, label=f"{low:g} to {high:g} GHz")

    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title(f"mudqvco tuning, {core}, tune bench", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, arguments.output)


def plot_kvco(arguments):
    curves, core = tune_corners(arguments.folder, arguments.corners, arguments.suffix)
    figure, axes = new_figure()

    # Difference neighbouring runs of each corner
    for corner, (levels, frequencies) in curves.items():
        middles, slopes = kvco(levels, frequencies)
        steepest = int(np.argmax(np.abs(slopes)))
        print(f"{corner}: steepest {slopes[steepest]:+.2f} GHz/V at {middles[steepest]:.3f} V")
        axes.plot(middles, slopes, marker="o", markersize=3, label=corner)

    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("Vtune (V), midpoint of neighbouring runs")
    axes.set_ylabel("Kvco (GHz/V)")
    axes.set_title(f"mudqvco Kvco, {core}, tune bench, {len(levels)} levels", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, arguments.output)


# Start-up

def envelope(t, v):
    """Per-cycle peak-to-peak swing at each cycle's mid time, the final swing and t90."""
    t90 = measure.t90(t, v, settle_fraction=SETTLE_FRACTION, tail_fraction=TAIL_FRACTION)

    # Rebuild the envelope that t90 judged
    swings, middles = measure._swings(t, v, measure.crossings(t, v))
    count = int(round(TAIL_FRACTION * len(swings)))
    return middles, swings, float(np.mean(swings[-count:])), t90


def plot_startup(arguments):
    limit_ns = limit("startup", "max")
    figure, panels = plt.subplots(1, len(arguments.steps), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    panels = panels[0]

    # Draw every kick, one panel a Vtune step
    folders, finals = [], []
    for axes, step in zip(panels, arguments.steps):
        for kick in arguments.kicks:
            folder = Path(arguments.folder) / f"{arguments.corner}_kick_{kick}_vtune_step_{step}"
            print(f"reading {folder}")
            waves = measure.load_waves(folder / "waves.txt")
            tank = figures.vector(waves, "v(xdut.d_ip)") - figures.vector(waves, "v(xdut.d_in)")
            middles, swings, final, t90 = envelope(waves["time"], tank)
            print(f"kick {kick}, step {step}: final {final * 1e3:.0f} mVpp, t90 {t90 * 1e9:.2f} ns")
            folders.append(folder)
            finals.append(final)

            # Mark where the swing reaches 90 % of its final value
            color, style = KICK_STYLES.get(kick, ("C3", "-."))
            level = SETTLE_FRACTION * final * 1e3
            axes.plot(middles * 1e9, swings * 1e3, color=color, linestyle=style, linewidth=1,
                      label=f"kick {kick}")
            axes.axhline(level, color=color, linewidth=0.5, linestyle=":")
            axes.plot(t90 * 1e9, level, marker="o", markersize=4, color=color)

        axes.axvline(limit_ns, color="0.3", linewidth=0.8, linestyle="--")
        axes.set_title(f"Vtune step {step}", fontsize=8)
        axes.set_xlabel("Time (ns)", fontsize=8)
        axes.tick_params(labelsize=8)
        axes.grid(True, linewidth=0.3)

    # Keep the settled swings readable, so the forced part of kick 3 runs off the top
    core = netlist(folders)
    panels[0].set_ylim(0, 1.4 * max(finals) * 1e3)
    panels[0].set_ylabel("d_ip - d_in (mVpp)", fontsize=8)
    panels[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"mudqvco start-up envelope at {arguments.corner}, {core}, startup bench\n"
                    f"dot at {SETTLE_FRACTION:.0%} of the final swing, dashed line at the {limit_ns:g} ns limit",
                    fontsize=9)
    save(figure, arguments.output)


# Quadrature error under mismatch

def quadrature_samples(path):
    """Corners and errors in deg of the quadrature_mismatch rows of a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    corners, values, seen = [], [], set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise MeasureError(f"{path}: header lacks row, where, value or unit")
        for number, record in enumerate(reader, 2):
            if record.get("row") != "quadrature_mismatch":
                continue
            if None in record or None in record.values():
                raise MeasureError(f"{path}:{number}: wrong number of fields")

            # Read one sample
            where = re.fullmatch(r"(\w+) sample (\d+)", record["where"])
            if not where:
                raise MeasureError(f"{path}:{number}: {record['where']!r} names no sample")
            if record["unit"] != "deg":
                raise MeasureError(f"{path}:{number}: unit {record['unit']!r}, expected deg")
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: value {value} is not a quadrature error")
            if where.groups() in seen:
                raise MeasureError(f"{path}:{number}: {record['where']} appears twice")
            seen.add(where.groups())
            corners.append(where.group(1))
            values.append(value)
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} quadrature_mismatch rows, need two or more")
    return corners, np.array(values)


def plot_mismatch(arguments):
    print(f"reading {arguments.values}")
    corners, errors = quadrature_samples(arguments.values)
    runs = sorted(path.parent for path in (Path(arguments.values).parent / "function").glob("*/cells.spice"))
    core = netlist(runs)
    ceiling = limit("quadrature_mismatch", "max")
    mean, sigma, worst = float(errors.mean()), float(errors.std(ddof=1)), float(errors.max())
    print(f"{len(errors)} samples: mean {mean:.3f} deg, sigma {sigma:.3f} deg, worst {worst:.3f} deg")

    # Bin from zero to just past the limit
    figure, axes = new_figure()
    axes.hist(errors, bins=np.linspace(0, 1.05 * max(ceiling, worst), 43), color="C0",
              label=f"{len(errors)} samples\nmean {mean:.2f} deg, sigma {sigma:.2f} deg\nworst {worst:.2f} deg")
    axes.axvline(ceiling, color="C3", linewidth=1, label=f"limit {ceiling:g} deg")

    axes.set_xlabel("Quadrature error (deg)")
    axes.set_ylabel("Samples")
    where = " and ".join(sorted(set(corners)))
    axes.set_title(f"mudqvco quadrature error under mismatch at {where}, {core}, function bench", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, arguments.output)


# Model records

def record_rows(path, columns):
    """Rows of a record CSV as dicts, with the named columns as numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        for column in columns:
            try:
                row[column] = float(row[column])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: no number in column {column}") from None
            if not math.isfinite(row[column]):
                raise MeasureError(f"{path}:{number}: {column} is not finite")
    return rows


def plot_sequence(arguments):
    print(f"reading {arguments.model} and {arguments.comparison}")
    rows = record_rows(arguments.model, ("vtune_v", "f_ghz", "lead_deg", "lead_reverse_start_deg"))
    points = record_rows(arguments.comparison, ("vtune_v", "lead_transistor_deg", "f_transistor_ghz"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), dpi=DPI, sharex=True)
    for number, corner in enumerate(CORNERS):
        mine = [row for row in rows if row["corner"] == corner]
        theirs = [row for row in points if row["corner"] == corner]
        if not mine:
            raise MeasureError(f"{arguments.model}: no rows for {corner}")
        colour = f"C{number}"
        levels = [row["vtune_v"] for row in mine]
        upper.plot(levels, [row["f_ghz"] for row in mine], color=colour, label=f"{corner} model")
        upper.plot([row["vtune_v"] for row in theirs], [row["f_transistor_ghz"] for row in theirs], "o",
                   color=colour, markersize=4)
        lower.plot(levels, [row["lead_deg"] for row in mine], color=colour)
        lower.plot(levels, [row["lead_reverse_start_deg"] for row in mine], color=colour, linestyle=":")
        lower.plot([row["vtune_v"] for row in theirs], [row["lead_transistor_deg"] for row in theirs], "o",
                   color=colour, markersize=4)
    upper.set_ylabel("Frequency (GHz)")
    upper.set_title("mudqvco model over Vtune (lines), extracted core (dots)", fontsize=9)
    upper.legend(fontsize=7, ncol=2)
    lower.set_ylabel("I leads Q (deg)")
    lower.set_xlabel("Vtune (V)")
    lower.set_ylim(88, 91)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, arguments.output)


def plot_quadrature(arguments):
    print(f"reading {arguments.model} and {arguments.transistors}")
    rows = record_rows(arguments.model, ("percent", "error_deg"))
    points = record_rows(arguments.transistors, ("l_percent", "quad_error_deg"))
    figure, axes = new_figure()
    styles = {"mismatch_c": "-", "mismatch_l": "--", "mismatch_link": ":"}
    names = {"mismatch_c": "C", "mismatch_l": "L", "mismatch_link": "link"}
    for number, corner in enumerate(CORNERS):
        for kind, style in styles.items():
            mine = [row for row in rows if row["corner"] == corner and row["mismatch"] == kind]
            if not mine:
                raise MeasureError(f"{arguments.model}: no {kind} rows for {corner}")
            axes.plot([row["percent"] for row in mine], [abs(row["error_deg"]) for row in mine], style,
                      color=f"C{number}", label=(f"{corner} {names[kind]}" if kind != "mismatch_link" else "link, every corner" if number == 0 else None))
    axes.plot([row["l_percent"] for row in points], [row["quad_error_deg"] for row in points], "ko",
              markersize=5, label="tt L, extracted core")
    axes.set_xlabel("Q tank mismatch (%)")
    axes.set_ylabel("Quadrature error (deg)")
    axes.set_title("mudqvco model, quadrature error against Q tank and link mismatch, mid-tune", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    save(figure, arguments.output)


def main():
    parser = argparse.ArgumentParser(prog="plots.py", description="datasheet curves from sign-off runs")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, action, about in (("tuning", plot_tuning, "frequency against Vtune"),
                                ("kvco", plot_kvco, "Kvco against Vtune")):
        command = commands.add_parser(name, help=about)
        command.add_argument("folder", help="tune bench folder, one subfolder a corner")
        command.add_argument("output")
        command.add_argument("--corners", nargs="+", default=list(CORNERS))
        command.add_argument("--suffix", default="", help="run folder suffix, as in tt_tune_levels_25.0")
        command.set_defaults(action=action)

    command = commands.add_parser("startup", help="start-up envelope under each kick")
    command.add_argument("folder", help="startup bench folder")
    command.add_argument("output")
    command.add_argument("--corner", default="ss_hot")
    command.add_argument("--kicks", nargs="+", type=int, default=list(KICK_STYLES))
    command.add_argument("--steps", nargs="+", type=int, default=[0, 2, 4])
    command.set_defaults(action=plot_startup)

    command = commands.add_parser("mismatch", help="quadrature error histogram of a mismatch run")
    command.add_argument("values", help="values.csv of the run")
    command.add_argument("output")
    command.set_defaults(action=plot_mismatch)

    command = commands.add_parser("sequence", help="model frequency and lead over the tuning sweep")
    command.add_argument("model", help="sequence_model.csv")
    command.add_argument("comparison", help="sequence_comparison.csv")
    command.add_argument("output")
    command.set_defaults(action=plot_sequence)

    command = commands.add_parser("quadrature", help="model quadrature error against mismatch")
    command.add_argument("model", help="mismatch_model.csv")
    command.add_argument("transistors", help="mismatch_transistors.csv")
    command.add_argument("output")
    command.set_defaults(action=plot_quadrature)

    arguments = parser.parse_args()
    try:
        arguments.action(arguments)
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots.py {arguments.command}: {error}")


if __name__ == "__main__":
    main()
