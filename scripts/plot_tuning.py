#!/usr/bin/env python3
# Tuning curve plot for the datasheet

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mudqvco/spec/tune")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/tuning.png")

    # Read each corner's nine runs
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        print(f"reading {run / corner}")
        levels, frequencies, _, _ = figures.tune_steps(run / corner)
        axes.plot(levels, frequencies, marker="o", label=corner)

    # Mark the band
    axes.axhspan(7.8, 8.2, color="0.9", zorder=0, label="7.8 to 8.2 GHz")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("mudqvco tuning, schematic, tune bench")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
