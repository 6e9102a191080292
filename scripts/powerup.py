#!/usr/bin/env python3
# Bias power-up figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from figures import ngspice_seconds, report, vector  # noqa: E402

NODES = ("nbias", "nbuf", "vbb", "vgb1", "vgb2", "vgb3")
STARTUP_DEVICES = ("@n.xbias.xstart_load.nsg13_lv_pmos[ids]", "@n.xbias.xstart.nsg13_lv_nmos[ids]")
VDD_MIN = 1.08
SETTLE_BAND = 0.02
FINAL_FRACTION = 0.2
DRIFT_LIMIT = SETTLE_BAND / 4
DEAD_LEVEL = 0.05
# The lowest gate level sits near 0.05 vdd, so a node with no bias is judged at 20 mV there
DEAD_LEVELS = {"v(vgb1)": 0.02}

# The ss corners ramp to exactly 1.08 V, so the supply counts as there 1 mV below it
SUPPLY_TOLERANCE = 1e-3


def supply_time(t, supply):
    """First time that the rising supply reaches its specified minimum."""
    t, supply = measure._trace(t, supply, "v(supply)")
    level = VDD_MIN - SUPPLY_TOLERANCE
    above = np.flatnonzero(supply >= level)
    if above.size == 0:
        raise measure.MeasureError(f"the supply never reaches {VDD_MIN} V (peak {supply.max():.4f} V)")
    k = int(above[0])
    if k == 0:
        raise measure.MeasureError("the supply starts above its minimum, so the run is not a power-up")
    return float(t[k - 1] + (level - supply[k - 1]) * (t[k] - t[k - 1]) / (supply[k] - supply[k - 1]))


def window_mean(t, v, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (end - start))


def final_value(t, v, name):
    """Mean over the last part of the run, after checking that the node has stopped moving."""
    t, v = measure._trace(t, v, name)
    start = t[-1] - (t[-1] - t[0]) * FINAL_FRACTION
    middle = (start + t[-1]) / 2
    early, late = window_mean(t, v, start, middle), window_mean(t, v, middle, t[-1])
    final = window_mean(t, v, start, t[-1])
    if abs(final) < DEAD_LEVELS.get(name, DEAD_LEVEL):
        raise measure.MeasureError(f"{name} ends at {final * 1e3:.1f} mV, so its bias never came up")
    if abs(late - early) > DRIFT_LIMIT * abs(final):
        raise measure.MeasureError(f"{name} still moves at the end of the run"
                                   f" ({early:.4f} V then {late:.4f} V), so it never settles in it")
    return final


def settle_time(t, v, final, name):
    """Last time that v enters the band around final and stays there."""
    error = np.abs(v - final) - SETTLE_BAND * abs(final)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(t[0])

    # A node must be seen to stay in its band over the whole last part of the run
    k = int(outside[-1])
    if t[k] >= t[-1] - (t[-1] - t[0]) * FINAL_FRACTION:
        raise measure.MeasureError(f"{name} leaves its band in the last part of the run, so it never settles in it")
    return float(t[k] + error[k] * (t[k + 1] - t[k]) / (error[k] - error[k + 1]))


def startup_current(waves):
    """Current of the start-up branch over the last part of the run, in A."""
    t = waves["time"]
    start = t[-1] - (t[-1] - t[0]) * FINAL_FRACTION
    return sum(abs(window_mean(t, vector(waves, name), start, t[-1])) for name in STARTUP_DEVICES)


def powerup(waves):
    t = waves["time"]
    reached = supply_time(t, vector(waves, "v(supply)"))
    report("t_vdd_min_us", reached * 1e6)

    # Each node on its own, so that every failure is named
    times, failures = [], []
    for node in NODES:
        name = f"v({node})"
        try:
            v = vector(waves, name)
            final = final_value(t, v, name)
            report(f"final_{node}_v", final)
            settled = max(settle_time(t, v, final, name) - reached, 0.0)
        except measure.MeasureError as error:
            failures.append(str(error))
            continue
        report(f"t_settle_{node}_us", settled * 1e6)
        times.append(settled)
    report("startup_branch_ua", startup_current(waves) * 1e6)
    if failures:
        raise measure.MeasureError("; ".join(failures))
    report("t_settle_us", max(times) * 1e6)


def run_folder():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(folder)


def main():
    try:
        folder = run_folder()
        print(f"reading {folder}")
        report("cpu_s", ngspice_seconds(folder / "run.log"))
        powerup(measure.load_waves(folder / "waves.txt"))
    except measure.MeasureError as error:
        sys.exit(f"powerup.py: {error}")


if __name__ == "__main__":
    main()
