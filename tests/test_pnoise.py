# Phase-noise bench tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import pnoise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases"
F0 = 8e9


def report(name, value):
    print(f"{name} = {value:.6g}")


def tank_gain(q, transconductance_ohm=1.5, start=6e9, stop=10e9, points=801):
    """gm times a parallel RLC with the given Q, resonant at F0."""
    f = np.linspace(start, stop, points)
    inductance = 1e-9
    resistance = q * 2 * np.pi * F0 * inductance
    capacitance = 1 / ((2 * np.pi * F0) ** 2 * inductance)
    w = 2 * np.pi * f
    impedance = 1 / (1 / resistance + 1j * w * capacitance + 1 / (1j * w * inductance))
    return f, transconductance_ohm / resistance * impedance


# Loop gain and Q

def test_loop_q_known_tank():
    f, gain = tank_gain(12)
    crossing, q, magnitude = measure.loop_q(f, gain, 7.9e9)
    report("q_loaded", q)
    assert crossing == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(12, rel=0.05)
    assert magnitude == pytest.approx(1.5, rel=1e-3)


def test_loop_q_crossing_at_360():
    f, gain = tank_gain(12)
    delayed = gain * np.exp(-2j * np.pi * f / F0)
    crossing, q, _ = measure.loop_q(f, delayed, F0)
    assert crossing == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(12 + math.pi, rel=0.05)


def test_loop_q_rejects_garbled_sweeps():
    f, gain = tank_gain(12)
    broken = gain.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.loop_q(f, broken, F0)
    with pytest.raises(MeasureError, match="increase"):
        measure.loop_q(f[::-1], gain, F0)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.loop_q(f, np.full(len(f), 2 * np.exp(0.5j)), F0)
    scrambled = gain * np.exp(1j * np.random.default_rng(1).uniform(-np.pi, np.pi, len(f)))
    with pytest.raises(MeasureError, match="jumps"):
        measure.loop_q(f, scrambled, F0)


def injections(y):
    """tv and ti of a break between return node a and drive node b, admittances y[a|b][a|b]."""
    (yaa, yab), (yba, ybb) = y
    return -(yab + ybb) / (yaa + yba), -(yaa + yab) / (yba + ybb)


def test_double_injection_known_networks():
    rng = np.random.default_rng(2)
    for _ in range(5):
        y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        (yaa, yab), (yba, ybb) = y
        tv, ti = injections(y)
        expected = (yba - yab) / (yaa + ybb + 2 * yba)
        assert measure.double_injection_gain(tv, ti) == pytest.approx(expected)

    # A transconductor from b to a sees b's admittance as its load, and a passive path has no gain
    unilateral = np.array([[2e-3, -30e-3], [0, 1e-3]], dtype=complex)
    assert measure.double_injection_gain(*injections(unilateral)) == pytest.approx(30e-3 / 3e-3)
    passive = np.array([[2e-3, -1e-3], [-1e-3, 3e-3]], dtype=complex)
    assert abs(measure.double_injection_gain(*injections(passive))) < 1e-12
    with pytest.raises(MeasureError):
        measure.double_injection_gain([0.5, 0.5], [0.5])


def test_fm_density():
    density = 4 * measure.BOLTZMANN * measure.ROOM_KELVIN * 1e3
    assert measure.fm_density_dbc(-1.5e9, density, 1e6) == pytest.approx(measure.fm_noise_dbc(1.5e9, 1e3, 1e6))
    with pytest.raises(MeasureError):
        measure.fm_density_dbc(0, density, 1e6)
    with pytest.raises(MeasureError):
        measure.fm_density_dbc(1e9, -density, 1e6)


# Noise summaries

def test_noise_densities_case():
    total, devices = pnoise.noise_densities(CASES / "noise_small.txt", 1e6)
    assert total == pytest.approx(25e-18)
    assert devices == pytest.approx({"r1": 16e-18, "n.x1.nr1": 9e-18})
    between, _ = pnoise.noise_densities(CASES / "noise_small.txt", 1.005e6)
    assert between == pytest.approx(25e-18 * (1 + 0.98 ** 2) / 2)


def test_noise_densities_reject_bad_files(tmp_path):
    lines = (CASES / "noise_small.txt").read_text().splitlines()
    middle = lines.index(" 1\t1.000000000000000e+06")
    louder = lines.copy()
    louder[middle + 2] = "\t4.4e-09"
    cases = {"short": lines[:-3], "sum": louder,
             "plot": [line.replace("Spectral Density Curves", "Integrated") for line in lines]}
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(MeasureError):
            pnoise.noise_densities(path, 1e6)
    with pytest.raises(MeasureError, match="outside"):
        pnoise.noise_densities(CASES / "noise_small.txt", 2e6)


# Deck parts

ENVIRONMENT = {"header": Path("/cases/header.spice"), "netlist": Path("/cases/cells.spice")}


def test_tank_parameters_and_numbers():
    tank = pnoise.tank_parameters(CASES / "transformer_case.spice")
    report("winding_r_ohm", tank["r"])
    assert (tank["l"], tank["k"], tank["q"], tank["f"]) == pytest.approx((1.5e-9, 0.5, 10, 1e10))
    assert tank["r"] == pytest.approx(14.137, rel=1e-3)
    assert pnoise.tank_parameters()["r"] > 0
    assert pnoise.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(MeasureError):
        pnoise.spice_number("1.0x")


def test_tank_parameters_reject_missing_values(tmp_path):
    text = (CASES / "transformer_case.spice").read_text()
    for name, garbled in {"no_f": text.replace(" f=10g", ""), "no_params": text.replace("params:", ""),
                          "bad_q": text.replace("q=10", "q=ten")}.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            pnoise.tank_parameters(path)


def test_top_level_cuts_the_tank_ports():
    source = (HERE.parent / "design/mudqvco.spice").read_text()
    for sides in ("dg", "d", ""):
        text = pnoise.top_level(source, sides)
        includes = [line for line in text.splitlines() if line.startswith(".include")]
        assert len(includes) == 1 and includes[0].endswith("design/transformer.spice")
        core = [line.split() for line in text.splitlines() if line.startswith("xcore ")]
        assert len(core) == 1 and core[0][-1] == "qvco_core"
        for net in pnoise.TANK_NETS:
            moved = net[0] in sides
            assert core[0].count(f"{net}_core" if moved else net) == 1
            assert net not in core[0] if moved else f"{net}_core" not in core[0]
            assert re.search(rf"^xtank_\w .*\b{net}\b", text, flags=re.M)
        moved = [word for word in core[0] if re.fullmatch(r"[dg]_\w\w_core", word)]
        print(f"sides {sides or 'none'}: {len(moved)} core ports moved")


def test_top_level_rejects_changed_shape():
    source = (HERE.parent / "design/mudqvco.spice").read_text()
    core = re.search(r"^xcore .*$", source, flags=re.M)[0]
    cases = {"port gone": source.replace(core, core.replace(" d_qn ", " d_other ")),
             "two cores": source.replace(core, f"{core}\n{core}"),
             "no winding": re.sub(r"^xtank_q .*$", "", source, flags=re.M)}
    for name, garbled in cases.items():
        with pytest.raises(MeasureError, match="xcore"):
            pnoise.top_level(garbled, "d")
        print(f"{name}: rejected")


def test_port_sources():
    closed = pnoise.port_sources("dg").splitlines()
    assert len(closed) == 8 and all(line.endswith(" 0") for line in closed)
    assert "vport_g_qn xdut.g_qn_core xdut.g_qn 0" in closed
    assert pnoise.port_sources("") == ""
    opened = pnoise.port_sources("d", injected=True).splitlines()
    assert len(opened) == 8 and not any(line.startswith("vport_") for line in opened)
    for cell, phase in pnoise.PHASES.items():
        assert f"vinject_{cell} xdut.d_{cell}_core xdut.d_{cell} dc 0 ac 0 {phase}" in opened
        assert f"iinject_{cell} 0 xdut.d_{cell}_core dc 0 ac 0 {phase}" in opened


def test_decks_reach_only_top_level_nets():
    decks = {"nominal": pnoise.transient(ENVIRONMENT, "nominal", 0.6, 0, power=True),
             "tune_up": pnoise.transient(ENVIRONMENT, "tune_up", 0.625, 0),
             "small_signal": pnoise.small_signal(ENVIRONMENT, 0.6)}
    for name, text in decks.items():
        assert "xcore." not in text and "qvco_cell" not in text, name
        core = re.search(r"^xcore .*$", text, flags=re.M)[0]
        print(f"{name}: {len(re.findall(r'[dg]_..(?=_core )', core))} core ports moved")
    assert decks["nominal"].count("xdut.d_ip_core xdut.d_ip ") == 1
    assert "i(vport_g_qn)" in decks["nominal"] and not re.search(r"\b[dg]_\w+_core\b", decks["tune_up"])
    small = decks["small_signal"]
    assert small.count("xdut.d_ip_core xdut.d_ip ") == 1 and "g_ip_core" not in small
    probes = re.findall(r"^noise (v\(.*?\)) ", small, flags=re.M)
    assert probes == ["v(xdut.tune)", "v(xdut.vgb)", "v(xdut.d_ip, xdut.d_in)"]


# Measurements

def write_waves(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def cell_waves(t, drain_current=2e-3, gate_current=-1.5e-3):
    phase = 2 * np.pi * F0 * t
    columns = {"time": t, "v(xdut.vgb)": np.full_like(t, 0.18), "v(xdut.tune)": np.full_like(t, 0.6)}
    for cell, shift in pnoise.PHASES.items():
        angle = phase + math.radians(shift)
        columns[f"v(xdut.d_{cell})"] = 0.6 + 0.3 * np.sin(angle)
        columns[f"v(xdut.g_{cell})"] = 0.6 - 0.2 * np.sin(angle)
        columns[f"i(vport_d_{cell})"] = drain_current * np.sin(angle) + 1e-3
        columns[f"i(vport_g_{cell})"] = gate_current * np.sin(angle) + 0.4e-3 * np.cos(angle)
    return columns


def test_settled_power_and_amplitude(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    path = tmp_path / "waves.txt"
    write_waves(path, cell_waves(t))
    result = pnoise.settled(path, 10.0)
    report("port_power_mw", result["port_power"] * 1e3)
    report("winding_loss_mw", result["winding_loss"] * 1e3)
    assert result["f0"] == pytest.approx(F0, rel=1e-4)
    assert result["amplitudes"] == pytest.approx([0.5] * 4, rel=0.01)
    assert result["port_power"] == pytest.approx(4 * (0.3 * 2e-3 + 0.2 * 1.5e-3) / 2, rel=0.01)
    assert result["winding_loss"] == pytest.approx(4 * 10.0 * (1.5e-3 ** 2 + 0.4e-3 ** 2) / 2, rel=0.01)
    assert "port_power" not in pnoise.settled(path)


def test_settled_reverse_currents_give_negative_power(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    path = tmp_path / "waves.txt"
    write_waves(path, cell_waves(t, -2e-3, 1.5e-3))
    result = pnoise.settled(path, 10.0)
    assert result["port_power"] == pytest.approx(-4 * (0.3 * 2e-3 + 0.2 * 1.5e-3) / 2, rel=0.01)
    with pytest.raises(MeasureError, match="winding loss"):
        pnoise.leeson(F0, 3, 20, result["winding_loss"], result["port_power"], 300)


def test_settled_rejects_missing_current(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    columns = cell_waves(t)
    del columns["i(vport_g_in)"]
    path = tmp_path / "waves.txt"
    write_waves(path, columns)
    pnoise.settled(path)
    with pytest.raises(MeasureError, match="i\\(vport_g_in\\)"):
        pnoise.settled(path, 10.0)


def test_leeson_refers_to_port_power():
    value = pnoise.leeson(8e9, 3, 20, 0.4e-3, 0.5e-3, 300)
    report("pn_leeson_dbc", value)
    assert value == pytest.approx(measure.leeson_dbc(8e9, 3, 16, 0.5e-3, 1e6, 300))
    # 2 F kT / Ps (f0 / 2 Q offset)^2 worked by hand
    assert value == pytest.approx(10 * math.log10(2 * 16 * 1.380649e-23 * 300 / 0.5e-3 * (1 + (8e9 / 6e6) ** 2)),
                                  abs=1e-6)
    for winding, port in [(0.5e-3, 0.4e-3), (0.4e-3, 0.4e-3), (0.0, 0.4e-3)]:
        with pytest.raises(MeasureError):
            pnoise.leeson(8e9, 3, 20, winding, port, 300)


def test_loop_gain_reads_the_cut(tmp_path):
    unilateral = np.array([[2e-3, -30e-3], [0, 1e-3]], dtype=complex)
    tv, ti = injections(unilateral)
    f = np.linspace(7e9, 9e9, 5)
    tank = np.full(len(f), 0.2 + 0.1j)
    through = np.full(len(f), 1 / (1 - ti))

    def wrdata(path, columns):
        header = ["frequency"] + [name for name in columns for _ in "ri"]
        data = [f] + [part for values in columns.values() for part in (values.real, values.imag)]
        np.savetxt(path, np.column_stack(data), header=" ".join(header), comments="")

    columns = {"v(xdut.d_ip_core)": tv * tank, "v(xdut.d_ip)": tank, "i(vinject_ip)": through}
    for name in ("loop_voltage.txt", "loop_current.txt"):
        wrdata(tmp_path / name, columns)
    frequencies, gain = pnoise.loop_gain(tmp_path)
    assert frequencies == pytest.approx(f)
    assert gain == pytest.approx(np.full(len(f), 10))

    # A deck that still probes inside the core
    del columns["v(xdut.d_ip_core)"]
    columns["v(xdut.xcore.xcell_ip.drain_dev)"] = tv * tank
    wrdata(tmp_path / "loop_voltage.txt", columns)
    with pytest.raises(MeasureError, match="no vector"):
        pnoise.loop_gain(tmp_path)


def copy_noise(folder, vgb_text=None):
    (folder / "noise_tune.raw").write_text((CASES / "noise_tune_places.txt").read_text())
    (folder / "noise_vgb.raw").write_text(vgb_text or (CASES / "noise_vgb_places.txt").read_text())


def test_fm_figures_group_by_place(tmp_path):
    copy_noise(tmp_path)
    kvco, k_vgb = -3e9, 2.5e9
    fm = pnoise.fm_figures(tmp_path, kvco, k_vgb)
    for name, value in fm.items():
        report(name, value)
    assert fm["pn_fm_tune_dbc"] == pytest.approx(measure.fm_density_dbc(kvco, 4.01e-18, 1e6))
    assert fm["pn_vtune_feed_dbc"] == pytest.approx(measure.fm_density_dbc(kvco, 16e-18, 1e6))
    assert fm["pn_fm_bias_dbc"] == pytest.approx(measure.fm_density_dbc(k_vgb, 160e-18, 1e6))
    assert fm["pn_fm_rest_dbc"] == pytest.approx(measure.fm_density_dbc(k_vgb, 61e-18, 1e6))


def test_fm_figures_reject_missing_groups(tmp_path):
    text = (CASES / "noise_vgb_places.txt").read_text()
    for name, garbled in {"core renamed": text.replace("xdut.xcore.", "xdut.xother."),
                          "divider renamed": text.replace("xvbias.xr", "xvbias.xq")}.items():
        copy_noise(tmp_path, garbled)
        with pytest.raises(MeasureError, match="divider or from the core"):
            pnoise.fm_figures(tmp_path, -3e9, 2.5e9)
        print(f"{name}: rejected")
