# Datasheet curve tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
CASES = HERE / "cases"
PLOTS = CASES / "plots"
sys.path.insert(0, str(SCRIPTS))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = 0.1 + 0.125 * np.arange(9)


# Kvco by finite difference

def test_kvco_linear():
    middles, slopes = plots.kvco(LEVELS, 8.5 - 1.2 * LEVELS)
    assert middles == pytest.approx(LEVELS[:-1] + 0.0625)
    assert slopes == pytest.approx(np.full(8, -1.2))


def test_kvco_curved_in_both_orders():
    frequencies = 8.4 - 0.5 * LEVELS - 2.0 * LEVELS ** 2
    expected = -0.5 - 4.0 * (LEVELS[:-1] + 0.0625)
    for order in (slice(None), slice(None, None, -1)):
        middles, slopes = plots.kvco(LEVELS[order], frequencies[order])
        print(f"midpoints {middles[0]:.4f} to {middles[-1]:.4f} V, slopes {slopes[0]:+.3f} to {slopes[-1]:+.3f}")
        assert middles == pytest.approx(LEVELS[:-1] + 0.0625)
        assert slopes == pytest.approx(expected)


def test_kvco_rejects_garbled_and_short():
    with pytest.raises(MeasureError, match="two Vtune levels"):
        plots.kvco([0.1], [8.0])
    with pytest.raises(MeasureError, match="equal length"):
        plots.kvco(LEVELS, np.ones(8))
    with pytest.raises(MeasureError, match="NaN"):
        plots.kvco([0.1, 0.2, 0.3], [8.0, np.nan, 7.9])
    with pytest.raises(MeasureError, match="numbers"):
        plots.kvco([0.1, 0.2], ["8.0", "7.9x"])
    with pytest.raises(MeasureError, match="twice"):
        plots.kvco([0.1, 0.2, 0.2], [8.0, 7.9, 7.8])


# Start-up envelope

def test_envelope_of_known_growth():
    t = np.arange(0, 6e-9, 2e-12)
    tank = 0.4 * (1 - np.exp(-t / 0.6e-9)) * np.sin(2 * np.pi * 8e9 * t)
    middles, swings, final, t90 = plots.envelope(t, tank)
    print(f"{len(swings)} cycles, final {final:.4f} Vpp, t90 {t90 * 1e9:.3f} ns")
    assert len(swings) == len(middles) == pytest.approx(47, abs=1)
    assert final == pytest.approx(0.8, rel=0.01)
    assert t90 == pytest.approx(0.6e-9 * np.log(10), rel=0.05)
    assert np.interp(t90, middles, swings) == pytest.approx(0.9 * final, rel=0.01)


def test_envelope_rejects_flat_signal():
    t = np.arange(0, 6e-9, 2e-12)
    with pytest.raises(MeasureError, match="oscillate"):
        plots.envelope(t, np.full_like(t, 0.01))


# Quadrature samples from values.csv

def test_quadrature_samples_case():
    corners, errors = plots.quadrature_samples(PLOTS / "mismatch" / "values.csv")
    assert corners == ["tt"] * 20
    assert errors.max() == pytest.approx(2.0)
    assert errors.mean() == pytest.approx(1.05)


def test_quadrature_samples_reject_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="0 quadrature_mismatch rows"):
        plots.quadrature_samples(CASES / "plots_values_no_rows.csv")
    with pytest.raises(MeasureError, match=r":3: value '1.1x81'"):
        plots.quadrature_samples(CASES / "plots_values_garbled.csv")
    with pytest.raises(MeasureError, match="no such file"):
        plots.quadrature_samples(tmp_path / "values.csv")


# Netlist named in the titles

def test_netlist_from_cells(tmp_path):
    assert plots.netlist([PLOTS / "tune" / "tt", PLOTS / "tune" / "ss_hot"]) == "extracted core"
    (tmp_path / "cells.spice").write_text(".subckt qvco_core vdd vss\n.ends qvco_core\n")
    assert plots.netlist([tmp_path]) == "schematic core"
    with pytest.raises(MeasureError, match="one netlist"):
        plots.netlist([tmp_path, PLOTS / "tune" / "tt"])
    with pytest.raises(MeasureError, match="no such file"):
        plots.netlist([PLOTS / "tune"])


# Each plot from the small cases

RUNS = {
    "tuning": [str(PLOTS / "tune"), "--corners", "tt", "ss_hot"],
    "kvco": [str(PLOTS / "tune"), "--corners", "tt", "ss_hot"],
    "startup": [str(PLOTS / "startup"), "--kicks", "1", "--steps", "2"],
    "mismatch": [str(PLOTS / "mismatch" / "values.csv")],
}


def plot(command, source, output, *options):
    done = subprocess.run([sys.executable, str(SCRIPTS / "plots.py"), command, source, str(output), *options],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("command", sorted(RUNS))
def test_plot_from_case(command, tmp_path):
    source, *options = RUNS[command]
    output = tmp_path / f"{command}.png"
    done = plot(command, source, output, *options)
    assert done.returncode == 0
    assert "reading" in done.stdout and f"wrote {output}" in done.stdout
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100e3


@pytest.mark.parametrize("command, source, options", [
    ("tuning", PLOTS / "tune", ["--corners", "tt", "ff_cold"]),
    ("startup", PLOTS / "startup", ["--kicks", "1", "2", "--steps", "2"]),
    ("mismatch", CASES / "plots_values_garbled.csv", []),
])
def test_plot_fails_without_its_input(command, source, options, tmp_path):
    output = tmp_path / f"{command}.png"
    done = plot(command, str(source), output, *options)
    assert done.returncode != 0
    assert f"plots.py {command}:" in done.stderr
    assert not output.exists()
