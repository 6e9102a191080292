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

ENVIRONMENT, SCHEMATIC = pnoise.environments("/cases/header.spice", "/cases/cells.spice")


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
    decks = {"nominal": pnoise.transient(ENVIRONMENT, "nominal", 0.6, 0.03, power=True),
             "tune_up": pnoise.transient(ENVIRONMENT, "tune_up", 0.625, 0.03),
             "vgb_push": pnoise.transient(ENVIRONMENT, "vgb_push", 0.6, 0.03, ("xdut.vgb", "0", 1e-6)),
             "small_signal": pnoise.small_signal(ENVIRONMENT, 0.6)}
    for name, text in decks.items():
        assert "xcore." not in text and "qvco_cell" not in text, name
        assert ".include /cases/cells.spice" in text and "design/qvco_core.spice" not in text, name
        core = re.search(r"^xcore .*$", text, flags=re.M)[0]
        print(f"{name}: {len(re.findall(r'[dg]_..(?=_core )', core))} core ports moved")
    assert decks["nominal"].count("xdut.d_ip_core xdut.d_ip ") == 1
    assert "i(vport_g_qn)" in decks["nominal"] and not re.search(r"\b[dg]_\w+_core\b", decks["tune_up"])
    assert "ipush 0 xdut.vgb dc 1e-06" in decks["vgb_push"]
    small = decks["small_signal"]
    assert small.count("xdut.d_ip_core xdut.d_ip ") == 1 and "g_ip_core" not in small
    probes = re.findall(r"^noise (v\(.*?\)) ", small, flags=re.M)
    assert probes == ["v(xdut.tune)", "v(xdut.vgb)", "v(xdut.nbias)", "v(xdut.d_ip, xdut.d_in)"]
    assert re.findall(r"^write (\S+)", small, flags=re.M) == [f"noise_{name}.raw" for name in ("tune", "vgb", "nbias", "tank")]
    assert "iprobe_nbias_push 0 xdut.nbias dc 0 ac 0" in small


def test_transients_hold_the_gate_bias_preset():
    first = pnoise.transient(ENVIRONMENT, "start", 0.6)
    preset = pnoise.transient(ENVIRONMENT, "nominal", 0.6, 0.0268)
    assert "alterparam" not in first and "preset.spice" in first
    control = preset[preset.index(".control"):].splitlines()
    steps = ["op", "let preset = v(xdut.vgb) - 0.0268", "alterparam vgb_preset = $&preset",
             "alterparam preset_on = 1", "reset"]
    assert control[2:7] == steps
    assert control.index("reset") < next(number for number, line in enumerate(control) if line.startswith("tran "))
    print("preset held below the run's own operating point by 26.8 mV")


def test_schematic_decks_reach_the_inner_gates():
    assert [path.name for path in SCHEMATIC["cells"]] == [f"{cell}.spice" for cell in pnoise.SCHEMATIC_CELLS]
    assert SCHEMATIC["header"] == ENVIRONMENT["header"]
    text = pnoise.inner_small_signal(SCHEMATIC, 0.6)
    assert "/cases/cells.spice" not in text and "design/qvco_core.spice" in text
    probes = re.findall(r"^noise (v\(.*?\)) ", text, flags=re.M)
    assert probes == [f"v(xdut.xcore.xcell_ip.{node})" for node in ("gate_var", "drain_var", "tail_gate")]
    assert "iprobe_gate xdut.vgb xdut.xcore.xcell_ip.gate_var dc 0 ac 0" in text
    assert "let across_tail = v(xdut.xcore.xcell_ip.tail_gate) - v(xdut.nbias)" in text
    push = pnoise.transient(SCHEMATIC, "gate_push", 0.6, 0.03, ("xdut.xcore.xcell_ip.gate_var", "xdut.vgb", 2e-6),
                            probes=["xdut.xcore.xcell_ip.gate_var"])
    assert "ipush xdut.vgb xdut.xcore.xcell_ip.gate_var dc 2e-06" in push
    assert "v(xdut.xcore.xcell_ip.gate_var)" in re.search(r"^wrdata .*$", push, flags=re.M)[0]


# Measurements

def write_waves(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def cell_waves(t, drain_current=2e-3, gate_current=-1.5e-3, frequency=F0):
    phase = 2 * np.pi * frequency * t
    columns = {"time": t, "v(xdut.vgb)": np.full_like(t, 0.18), "v(xdut.tune)": np.full_like(t, 0.6),
               "v(xdut.nbias)": np.full_like(t, 0.45)}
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
    assert result["drain_amplitudes"] == pytest.approx([0.3] * 4, rel=0.01)
    assert result["levels"]["v(xdut.nbias)"] == pytest.approx(0.45)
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


def copy_noise(folder, vgb_text=None, nbias_text=None):
    (folder / "noise_tune.raw").write_text((CASES / "noise_tune_places.txt").read_text())
    (folder / "noise_vgb.raw").write_text(vgb_text or (CASES / "noise_vgb_places.txt").read_text())
    (folder / "noise_nbias.raw").write_text(nbias_text or (CASES / "noise_nbias_places.txt").read_text())


def dbc(power):
    return 10 * math.log10(power / 2e12)


def test_fm_figures_group_by_place(tmp_path):
    copy_noise(tmp_path)
    kvco, k_vgb, k_nbias = -3e9, 2.5e9, 1e9
    fm = pnoise.fm_figures(tmp_path, kvco, k_vgb, k_nbias)
    for name, value in fm.items():
        report(name, value)

    # The string at vgb, the tune feed and the rest of tune, as the case files give them
    assert fm["pn_levels_dbc"] == pytest.approx(measure.fm_density_dbc(k_vgb, 160e-18, 1e6))
    assert fm["pn_vtune_feed_dbc"] == pytest.approx(measure.fm_density_dbc(kvco, 16e-18, 1e6))
    assert fm["pn_tune_dbc"] == pytest.approx(measure.fm_density_dbc(kvco, 4.01e-18, 1e6))

    # xmn1 reaches nbias (20 nV) and vgb (6 nV) coherently, xtie nbias alone (10 nV)
    assert fm["pn_nbias_dbc"] == pytest.approx(dbc((1e9 * 20e-9 + 2.5e9 * 6e-9) ** 2 + (1e9 * 10e-9) ** 2))

    # x17's flicker reaches vgb (2.4 nV) and nbias (3 nV); its channel noise at vgb and x4 go to the rest
    assert fm["pn_flicker_dbc"] == pytest.approx(dbc((2.5e9 * 2.4e-9 + 1e9 * 3e-9) ** 2))
    assert fm["pn_rest_dbc"] == pytest.approx(dbc((2.5e9 * 1.8e-9) ** 2 + (2.5e9 * 4e-9) ** 2))


def test_fm_figures_reject_missing_groups(tmp_path):
    vgb = (CASES / "noise_vgb_places.txt").read_text()
    nbias = (CASES / "noise_nbias_places.txt").read_text()
    cases = {"core renamed": (vgb.replace("xdut.xcore.", "xdut.xother."), nbias.replace("xdut.xcore.", "xdut.xother.")),
             "string renamed": (vgb.replace("xdut.xvbias.", "xdut.xother."), None),
             "bias renamed": (vgb.replace("xdut.xbias.", "xdut.xother."), nbias.replace("xdut.xbias.", "xdut.xother."))}
    for name, (vgb_text, nbias_text) in cases.items():
        copy_noise(tmp_path, vgb_text, nbias_text)
        with pytest.raises(MeasureError, match="string, the bias or the core"):
            pnoise.fm_figures(tmp_path, -3e9, 2.5e9, 1e9)
        print(f"{name}: rejected")
    copy_noise(tmp_path)
    (tmp_path / "noise_nbias.raw").unlink()
    with pytest.raises((MeasureError, OSError)):
        pnoise.fm_figures(tmp_path, -3e9, 2.5e9, 1e9)


def test_noise_parts_sum_repeated_components():
    total, devices, components = pnoise.noise_parts(CASES / "noise_nbias_places.txt", 1e6)
    assert total == pytest.approx(509.01e-18)
    assert components["n.xdut.xbias.xmn1.nsg13_lv_nmos"] == pytest.approx({"flicker": 400e-18})
    assert pnoise.flicker(components, "n.xdut.xbias.xmn1.nsg13_lv_nmos") == pytest.approx(400e-18)
    assert pnoise.flicker(components, "n.xdut.xbias.xtie.nr1") == 0
    assert pnoise.within("n.xdut.xbias.xtie.nr1", "xdut.xbias") and not pnoise.within("rref", "xdut")
    assert not pnoise.within("n.xdut.xbias_copy.xtie.nr1", "xdut.xbias")


# Referral of the tank figures

def cut_tank(q_port=11.0, core_share=2.0, gain=1.5, points=801):
    """One cut's admittance of a parallel LC at F0, loaded by the ports and by the core's own loss."""
    f = np.linspace(6e9, 10e9, points)
    w, w0 = 2 * np.pi * f, 2 * np.pi * F0
    inductance = 1e-9
    capacitance = 1 / (w0 ** 2 * inductance)
    port = w0 * capacitance / q_port
    loss = port * (1 + core_share)
    admittance = loss * (1 - gain) + 1j * w * capacitance + 1 / (1j * w * inductance)
    loop = gain * loss / (loss + 1j * w * capacitance + 1 / (1j * w * inductance))
    return f, admittance, loop, port


def test_referral_known_tank():
    # Four cuts at 0.33 V, ports taking 1.8086 mS each, core's own loss twice that
    f, admittance, loop, port = cut_tank()
    amplitudes = [0.33] * 4
    port_power = 4 * 0.33 ** 2 * port / 2
    assert port == pytest.approx(1.8086e-3, rel=1e-4) and port_power == pytest.approx(0.39391e-3, rel=1e-4)

    crossing, q_loop, _ = measure.loop_q(f, loop, F0)
    q_port = measure.referred_q(f, admittance, crossing, amplitudes, port_power)
    report("q_loop", q_loop)
    report("q_port", q_port)
    assert q_loop == pytest.approx(11 / 3, rel=0.01)
    assert q_port == pytest.approx(11, rel=0.005)
    assert port_power * q_port / q_loop == pytest.approx(3 * port_power, rel=0.01)

    # F of 16.6 at the windings, which take 90 % of the port power: 14.94 at the ports
    value = pnoise.leeson(F0, q_port, 16.6, 0.9 * port_power, port_power, 300)
    report("pn_leeson_dbc", value)
    assert value == pytest.approx(-103.815, abs=0.02)
    assert value == pytest.approx(measure.leeson_dbc(F0, 11, 14.94, port_power, 1e6, 300), abs=0.02)

    # Q from the loop's slope would read 9.5 dB worse
    assert pnoise.leeson(F0, q_loop, 16.6, 0.9 * port_power, port_power, 300) - value == pytest.approx(9.54, abs=0.1)


def test_referred_q_rejects_garbled_inputs():
    f, admittance, _, port = cut_tank()
    power = 4 * 0.33 ** 2 * port / 2
    broken = admittance.copy()
    broken[100] = np.nan
    cases = {"NaN": (f, broken, F0, [0.33] * 4, power), "increase": (f[::-1], admittance, F0, [0.33] * 4, power),
             "outside": (f, admittance, 11e9, [0.33] * 4, power), "not a resonance": (f, -admittance, F0, [0.33] * 4, power),
             "amplitudes": (f, admittance, F0, [0.33, 0, 0.33, 0.33], power),
             "power": (f, admittance, F0, [0.33] * 4, 0), "length": (f[:-1], admittance, F0, [0.33] * 4, power)}
    for name, arguments in cases.items():
        with pytest.raises(MeasureError):
            measure.referred_q(*arguments)
        print(f"{name}: rejected")


def test_cut_admittance_reads_the_current_run(tmp_path):
    f = np.linspace(7e9, 9e9, 5)
    voltage = np.full(len(f), 100 + 50j)
    header = "frequency v(xdut.d_ip) v(xdut.d_ip)"
    np.savetxt(tmp_path / "loop_current.txt", np.column_stack([f, voltage.real, voltage.imag]), header=header, comments="")
    frequencies, admittance = pnoise.cut_admittance(tmp_path)
    assert frequencies == pytest.approx(f) and admittance == pytest.approx(1 / voltage)
    np.savetxt(tmp_path / "loop_current.txt", np.column_stack([f, voltage.real, voltage.imag]),
               header="frequency v(xdut.d_in) v(xdut.d_in)", comments="")
    with pytest.raises(MeasureError, match="no vector"):
        pnoise.cut_admittance(tmp_path)


# Bias lines

def test_bias_line_known_resistor():
    # 22 kohm at 300 K (19.09 nV/rtHz) on one gate that pushes f by 0.32 GHz/V
    density = 4 * 1.380649e-23 * 300 * 22e3
    one = measure.coherent_fm_dbc([[(0.32e9, density)]], 1e6)
    report("one_gate_dbc", one)
    assert one == pytest.approx(-107.290, abs=0.005)
    assert measure.coherent_fm_dbc([[(-0.32e9, density)]], 1e6) == pytest.approx(one)
    eight = measure.coherent_fm_dbc([[(0.32e9, density)]] * 8, 1e6)
    assert eight == pytest.approx(-98.260, abs=0.005)

    # The same source on two nodes adds in amplitude, 6 dB, and a silent node adds nothing
    assert measure.coherent_fm_dbc([[(0.32e9, density), (0.32e9, density)]], 1e6) - one == pytest.approx(6.021, abs=1e-3)
    assert measure.coherent_fm_dbc([[(0.32e9, density), (5e9, 0.0)]], 1e6) == pytest.approx(one)


def test_bias_line_rejects_bad_inputs():
    for sources in ([], [[]], [[(1e9, 0.0)]], [[(1e9, -1e-18)]], [[(math.nan, 1e-18)]], [[(1e9, math.inf)]]):
        with pytest.raises(MeasureError):
            measure.coherent_fm_dbc(sources, 1e6)
    with pytest.raises(MeasureError):
        measure.coherent_fm_dbc([[(1e9, 1e-18)]], 0)


def copy_inner(folder, text=None):
    gate = text or (CASES / "noise_inner_gate.txt").read_text()
    (folder / "noise_gate.raw").write_text(gate)
    (folder / "noise_drain.raw").write_text(gate.replace(".xrg.", ".xrd."))
    (folder / "noise_tail.raw").write_text(gate.replace(".xrg.", ".xrtail.").replace("xvbias.xrbottom", "xbias.xtie"))


def test_inner_figures_take_each_resistor_on_its_own_gate(tmp_path):
    copy_inner(tmp_path)
    pushes = {"gate": 0.2e9, "drain": 0.4e9, "tail": -0.1e9}
    lines = pnoise.inner_figures(tmp_path, pushes)
    for name, value in lines.items():
        report(name, value)

    # 19 nV from cell ip's own resistor; cell in's share and the string are left out
    assert lines["pn_gate_r_old_dbc"] == pytest.approx(dbc(4 * (0.2e9 ** 2 + 0.4e9 ** 2) * 361e-18))
    assert lines["pn_tail_r_dbc"] == pytest.approx(dbc(4 * 0.1e9 ** 2 * 361e-18))


def test_inner_figures_reject_a_missing_resistor(tmp_path):
    text = (CASES / "noise_inner_gate.txt").read_text()
    copy_inner(tmp_path, text.replace("xcell_ip.xrg", "xcell_qp.xrg"))
    with pytest.raises(MeasureError, match="own resistor"):
        pnoise.inner_figures(tmp_path, {"gate": 0.2e9, "drain": 0.4e9, "tail": 0.1e9})
    copy_inner(tmp_path)
    (tmp_path / "noise_tail.raw").write_text(text.splitlines()[0] + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        pnoise.inner_figures(tmp_path, {"gate": 0.2e9, "drain": 0.4e9, "tail": 0.1e9})


# Pushes and the preset

def write_impedance(folder, name, ohms):
    text = f" frequency across_{name} across_{name}\n 10 {ohms} -0.2\n 31.6 {ohms} -0.6\n"
    (folder / f"impedance_{name}.txt").write_text(text)


def test_push_currents_from_the_dc_resistance(tmp_path):
    write_impedance(tmp_path, "vgb_push", 21.06e3)
    write_impedance(tmp_path, "nbias_push", 2.13e3)
    sized = pnoise.push_currents(tmp_path, pnoise.PUSHES)
    assert sized["vgb_push"] == ("xdut.vgb", "0", pytest.approx(20e-3 / 21.06e3))
    assert sized["nbias_push"][2] == pytest.approx(9.390e-6, rel=1e-3)
    for ohms in (-2.13e3, 0):
        write_impedance(tmp_path, "nbias_push", ohms)
        with pytest.raises(MeasureError, match="DC resistance"):
            pnoise.push_currents(tmp_path, pnoise.PUSHES)
    (tmp_path / "impedance_nbias_push.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pnoise.push_currents(tmp_path, pnoise.PUSHES)


def test_start_move_reads_the_window(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    columns = cell_waves(t)
    # A stiff vgb moves little while the gates follow the tank level
    columns["v(xdut.vgb)"] = 0.18 + 0.003 * (1 - np.exp(-t / 1e-9))
    columns["v(replica_gate)"] = 0.18 + 0.03 * (1 - np.exp(-t / 1e-9))
    write_waves(tmp_path / "start.txt", columns)
    move = pnoise.start_move(tmp_path / "start.txt")
    report("move_mv", move * 1e3)
    assert move == pytest.approx(0.03 * (1 - np.exp(-6.5)), rel=0.01)
    del columns["v(replica_gate)"]
    write_waves(tmp_path / "start.txt", columns)
    with pytest.raises(MeasureError, match="replica_gate"):
        pnoise.start_move(tmp_path / "start.txt")


# Gate resistors with sign

RESISTORS = {"ip_gate": "x172", "ip_drain": "x522", "qp_gate": "x735", "qp_drain": "x471",
             "in_gate": "x425", "in_drain": "x676", "qn_gate": "x151", "qn_drain": "x329"}
SIDE_PUSHES = {"gate": 0.25e9, "drain": 0.5e9}


def test_gate_resistors_from_the_netlist(tmp_path):
    assert pnoise.gate_resistors(CASES / "noise_core_netlist.txt") == RESISTORS
    text = (CASES / "noise_core_netlist.txt").read_text()
    line = re.search(r"^X172 .*$", text, flags=re.M)[0]
    cases = {"missing": (text.replace(line, ""), "0 rhigh"), "twice": (text.replace(line, f"{line}\n{line}"), "2 rhigh"),
             "no core": (text.replace("subckt qvco_core", "subckt other_core"), "no qvco_core")}
    for name, (garbled, message) in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(garbled)
        with pytest.raises(MeasureError, match=message):
            pnoise.gate_resistors(path)
        print(f"{name}: rejected")
    with pytest.raises(OSError):
        pnoise.gate_resistors(tmp_path / "none.spice")


def test_gate_deck_drives_each_resistor_alone():
    text = pnoise.gate_small_signal(ENVIRONMENT, 0.6)
    assert ".include /cases/cells.spice" in text and "design/qvco_core.spice" not in text
    nodes = list(pnoise.TUNING_GATES.values())
    assert len(set(nodes)) == 8 and all(re.fullmatch(r"xdut\.xcore\.xcell_(ip|in|qp|qn)_(gate|drain)_var", node)
                                        for node in nodes)
    assert re.findall(r"^noise (v\(.*?\)) ", text, flags=re.M) == [f"v({node})" for node in nodes]
    assert re.findall(r"^write (\S+)", text, flags=re.M) == [f"noise_{name}.raw" for name in pnoise.TUNING_GATES]
    assert "itransfer_qn_drain xdut.vgb xdut.xcore.xcell_qn_drain_var dc 0 ac 0" in text
    assert "iprobe_extracted_gate xdut.vgb xdut.xcore.xcell_ip_gate_var dc 0 ac 0" in text

    # Each transfer run drives one source and writes every gate, vgb and tune
    control = text[text.index(".control"):].splitlines()
    for name in pnoise.TUNING_GATES:
        on = control.index(f"alter @itransfer_{name}[acmag] = 1")
        assert control[on + 1].startswith("ac lin 3 990000 1.01e+06")
        assert control[on + 2].startswith(f"wrdata transfer_{name}.txt ") and control[on + 2].endswith("v(xdut.tune)")
        assert control[on + 3] == f"alter @itransfer_{name}[acmag] = 0"
    print(f"{len(pnoise.TUNING_GATES)} transfer runs, one source each")


def write_transfers(folder, reach):
    frequencies = np.array([0.99e6, 1e6, 1.01e6])
    nodes = [*pnoise.TUNING_GATES.values(), "xdut.vgb", "xdut.tune"]
    for name in pnoise.TUNING_GATES:
        header = ["frequency"] + [f"v({node})" for node in nodes for _ in "ri"]
        data = [frequencies]
        for node in nodes:
            value = complex(reach(name, node))
            data += [np.full(3, value.real), np.full(3, value.imag)]
        np.savetxt(folder / f"transfer_{name}.txt", np.column_stack(data), header=" ".join(header), comments="")


def alike(own=20e3, others=-1e3, across=None):
    """Own gate, the other gates of the same side and those of the other side, in ohm."""
    def reach(name, node):
        if node == pnoise.TUNING_GATES[name]:
            return own
        if node == "xdut.vgb":
            return -1.1e3
        if node == "xdut.tune":
            return 8j
        same = node.endswith(f"_{name.split('_')[1]}_var")
        return others if same or across is None else across(name)
    return reach


def copy_gate_noise(folder, resistors=RESISTORS):
    text = (CASES / "noise_tuning_gate.txt").read_text()
    for name, instance in resistors.items():
        (folder / f"noise_{name}.raw").write_text(text.replace(".x172.", f".{instance}."))


def test_gate_figures_signed_sum(tmp_path):
    # 20 nV of each resistor at its own gate through 20 kohm is 1e-24 A^2/Hz. 1 A moves the
    # other seven gates by -1 kohm each: 5 - 0.75 - 2 = 2.25e12 Hz/A from a gate-side
    # resistor and 10 - 1.5 - 1 = 7.5e12 from a drain-side one, four of each.
    copy_gate_noise(tmp_path)
    write_transfers(tmp_path, alike())
    line = pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)
    report("pn_gate_r_dbc", line)
    assert line == pytest.approx(10 * math.log10(4e-24 * (2.25e12 ** 2 + 7.5e12 ** 2) / 2e12), abs=1e-6)
    assert line == pytest.approx(-99.1142, abs=1e-4)

    # Each resistor on its own gate alone reads 3.1 dB higher
    own_only = measure.coherent_fm_dbc([[(SIDE_PUSHES[name.split("_")[1]], 4e-16)] for name in RESISTORS], 1e6)
    assert own_only - line == pytest.approx(3.0936, abs=1e-3)

    # The other gates moving with their own gate add instead
    write_transfers(tmp_path, alike(others=1e3))
    swapped = pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)
    report("pn_gate_r_swapped_dbc", swapped)
    assert swapped == pytest.approx(10 * math.log10(4e-24 * (7.75e12 ** 2 + 12.5e12 ** 2) / 2e12), abs=1e-6)

    # A drain side that pushes the other way: 5 - 0.75 + 2 and -10 + 1.5 - 1
    write_transfers(tmp_path, alike())
    flipped = pnoise.gate_figures(tmp_path, RESISTORS, {"gate": 0.25e9, "drain": -0.5e9})
    assert flipped == pytest.approx(10 * math.log10(4e-24 * (6.25e12 ** 2 + 9.5e12 ** 2) / 2e12), abs=1e-6)


def test_gate_figures_cancel_a_balanced_resistor(tmp_path):
    # -2.125 kohm on each drain-side gate cancels a gate-side resistor: 5 - 0.75 - 4 x 1.0625
    copy_gate_noise(tmp_path)
    write_transfers(tmp_path, alike(across=lambda name: -2.125e3 if name.endswith("gate") else -1e3))
    line = pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)
    assert line == pytest.approx(10 * math.log10(4e-24 * 7.5e12 ** 2 / 2e12), abs=1e-6)
    print(f"gate-side resistors cancelled, drain side alone {line:.4f} dBc/Hz")


def test_gate_figures_reject_bad_inputs(tmp_path):
    copy_gate_noise(tmp_path, {**RESISTORS, "qn_gate": "x999"})
    write_transfers(tmp_path, alike())
    with pytest.raises(MeasureError, match="no noise"):
        pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)

    copy_gate_noise(tmp_path)
    write_transfers(tmp_path, alike(own=-20e3))
    with pytest.raises(MeasureError, match="moves it by"):
        pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)

    # A transfer file with a gate missing, one of a transient, one outside 1 MHz and none
    write_transfers(tmp_path, alike())
    path = tmp_path / "transfer_in_drain.txt"
    text = path.read_text()
    header = text.splitlines()[0]
    cases = {"no vector": text.replace("v(xdut.xcore.xcell_qp_gate_var)", "v(xdut.xcore.xcell_qp_other)"),
             "not an .ac vector": "\n".join([header.replace(" v(xdut.vgb) v(xdut.vgb)", " v(xdut.vgb) v(xdut.vgb_)")]
                                            + text.splitlines()[1:]),
             "outside": text.replace("1.000000000000000000e+06", "1.005000000000000000e+06")
                            .replace("9.900000000000000000e+05", "1.002000000000000000e+06")}
    for message, garbled in cases.items():
        path.write_text(garbled)
        with pytest.raises(MeasureError, match=message):
            pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)
        print(f"{message}: rejected")
    path.unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pnoise.gate_figures(tmp_path, RESISTORS, SIDE_PUSHES)


def test_fm_figures_leave_the_gate_resistors_out_of_the_rest(tmp_path):
    copy_noise(tmp_path)
    both = pnoise.fm_figures(tmp_path, -3e9, 2.5e9, 1e9)
    apart = pnoise.fm_figures(tmp_path, -3e9, 2.5e9, 1e9, ["x4"])
    assert apart["pn_rest_dbc"] == pytest.approx(dbc((2.5e9 * 1.8e-9) ** 2))
    assert apart["pn_rest_dbc"] < both["pn_rest_dbc"]
    assert apart["pn_rest_old_dbc"] == pytest.approx(both["pn_rest_dbc"])
    assert "pn_rest_old_dbc" not in both
    assert {name: value for name, value in apart.items() if not name.startswith("pn_rest")} == pytest.approx(
        {name: value for name, value in both.items() if name != "pn_rest_dbc"})
    with pytest.raises(MeasureError, match="no noise from x44"):
        pnoise.fm_figures(tmp_path, -3e9, 2.5e9, 1e9, ["x4", "x44"])


def test_inner_pushes_on_the_extracted_core(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    gate, drain = (node for node, _, _ in pnoise.EXTRACTED_PUSHES.values())
    runs = {"nominal": (F0, 0.0, 0.0), "extracted_gate_push": (F0 + 10e6, 0.04, 0.0),
            "extracted_drain_push": (F0 + 20e6, 0.0, 0.04)}
    for name, (frequency, gate_move, drain_move) in runs.items():
        columns = cell_waves(t, frequency=frequency)
        columns[f"v({gate})"] = np.full_like(t, 0.18 + gate_move)
        columns[f"v({drain})"] = np.full_like(t, 0.18 + drain_move)
        write_waves(tmp_path / f"{name}.txt", columns)
    pushes = pnoise.inner_pushes(tmp_path, pnoise.EXTRACTED_PUSHES, "nominal")
    assert pushes["extracted_gate"] == pytest.approx(0.25e9, rel=0.01)
    assert pushes["extracted_drain"] == pytest.approx(0.5e9, rel=0.01)

    del columns[f"v({drain})"]
    write_waves(tmp_path / "extracted_drain_push.txt", columns)
    with pytest.raises(MeasureError, match="no vector"):
        pnoise.inner_pushes(tmp_path, pnoise.EXTRACTED_PUSHES, "nominal")


def test_side_pushes_must_add_up_to_vgb():
    measured = {"extracted_gate": 0.2e9, "extracted_drain": 0.3e9}
    assert pnoise.side_pushes(measured, 2.1e9) == {"gate": 0.2e9, "drain": 0.3e9}
    assert pnoise.side_pushes(measured, 1.85e9) == {"gate": 0.2e9, "drain": 0.3e9}

    # Twice vgb's push, the opposite sign, no push and a NaN
    for k_vgb in (1e9, 4e9, -2e9, 0.0, math.nan):
        with pytest.raises(MeasureError, match="apart"):
            pnoise.side_pushes(measured, k_vgb)
        print(f"vgb push {k_vgb:.3g} Hz/V: rejected")
    with pytest.raises(MeasureError, match="apart"):
        pnoise.side_pushes({"extracted_gate": math.nan, "extracted_drain": 0.3e9}, 2e9)
    with pytest.raises(KeyError):
        pnoise.side_pushes({"extracted_gate": 0.2e9}, 2e9)
