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


# Running ngspice

def test_simulate_reports_failures(tmp_path, capsys):
    deck = "divider case\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 4\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert pnoise.simulate(tmp_path, "divider", deck) == "divider"
    assert re.search(r"v\(b\) = 3\.0+e\+00", (tmp_path / "divider.log").read_text())
    assert re.search(r"^divider: done in [\d.]+ s of CPU$", capsys.readouterr().out, flags=re.M)
    for name, text in {"command": deck.replace("print v(b)", "measure_all v(b)"),
                       "open": deck.replace("op\n", "op\nsource /cases/none.sp\n")}.items():
        with pytest.raises(MeasureError, match=f"ngspice failed in {name}"):
            pnoise.simulate(tmp_path, name, text)
        print(f"{name}: rejected")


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
    level_push = [("xdut.vgb1", "0", -0.05e-6), ("xdut.vgb2", "0", 0.11e-6), ("xdut.vgb3", "0", -0.06e-6)]
    moves = {1: 0.038, 2: 0.036, 3: 0.035}
    decks = {"nominal": pnoise.transient(ENVIRONMENT, "nominal", 0.6, moves, power=True),
             "tune_up": pnoise.transient(ENVIRONMENT, "tune_up", 0.625, moves),
             "vgb2_push": pnoise.transient(ENVIRONMENT, "vgb2_push", 0.6, moves, level_push),
             "small_signal": pnoise.small_signal(ENVIRONMENT, 0.6)}
    for name, text in decks.items():
        assert "xcore." not in text and "qvco_cell" not in text, name
        assert ".include /cases/cells.spice" in text and "design/qvco_core.spice" not in text, name
        core = re.search(r"^xcore .*$", text, flags=re.M)[0]
        print(f"{name}: {len(re.findall(r'[dg]_..(?=_core )', core))} core ports moved")
    assert decks["nominal"].count("xdut.d_ip_core xdut.d_ip ") == 1
    assert "i(vport_g_qn)" in decks["nominal"] and not re.search(r"\b[dg]_\w+_core\b", decks["tune_up"])

    # A level push drives all three levels, each from its own source
    assert re.findall(r"^ipush.*$", decks["vgb2_push"], flags=re.M) == [
        "ipush1 0 xdut.vgb1 dc -5e-08", "ipush2 0 xdut.vgb2 dc 1.1e-07", "ipush3 0 xdut.vgb3 dc -6e-08"]
    assert "ipush" not in decks["tune_up"]
    written = re.search(r"^wrdata .*$", decks["tune_up"], flags=re.M)[0]
    for node in ("v(xdut.vgb1)", "v(xdut.vgb2)", "v(xdut.vgb3)", "v(replica_gate1)", "v(replica_gate3)", "v(xdut.tune)"):
        assert node in written

    small = decks["small_signal"]
    assert small.count("xdut.d_ip_core xdut.d_ip ") == 1 and "g_ip_core" not in small
    probes = re.findall(r"^noise (v\(.*?\)) ", small, flags=re.M)
    assert probes == ["v(xdut.tune)", "v(xdut.vgb1)", "v(xdut.vgb2)", "v(xdut.vgb3)", "v(xdut.nbias)",
                      "v(xdut.d_ip, xdut.d_in)"]
    assert re.findall(r"^write (\S+)", small, flags=re.M) == [
        f"noise_{name}.raw" for name in ("tune", "vgb1", "vgb2", "vgb3", "nbias", "tank")]
    assert "iprobe_nbias_push 0 xdut.nbias dc 0 ac 0" in small

    # Each level impedance run drives one level and reads all three
    control = small[small.index(".control"):].splitlines()
    for level in (1, 2, 3):
        assert f"iprobe_vgb{level}_push 0 xdut.vgb{level} dc 0 ac 0" in small
        on = control.index(f"alter @iprobe_vgb{level}_push[acmag] = 1")
        assert control[on + 2] == f"wrdata impedance_vgb{level}_push.txt v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3)"
        assert control[on + 3] == f"alter @iprobe_vgb{level}_push[acmag] = 0"


def test_transients_hold_each_level_at_its_own_preset():
    first = pnoise.transient(ENVIRONMENT, "start", 0.6)
    preset = pnoise.transient(ENVIRONMENT, "nominal", 0.6, {1: 0.0381, 2: 0.0268, 3: 0.0152})
    assert "alterparam" not in first and "preset.spice" in first
    control = preset[preset.index(".control"):].splitlines()
    steps = ["op", "let preset1 = v(xdut.vgb1) - 0.0381", "alterparam vgb1_preset = $&preset1",
             "let preset2 = v(xdut.vgb2) - 0.0268", "alterparam vgb2_preset = $&preset2",
             "let preset3 = v(xdut.vgb3) - 0.0152", "alterparam vgb3_preset = $&preset3",
             "alterparam preset_on = 1", "reset"]
    assert control[2:11] == steps
    assert control.index("reset") < next(number for number, line in enumerate(control) if line.startswith("tran "))
    with pytest.raises(KeyError):
        pnoise.transient(ENVIRONMENT, "nominal", 0.6, {1: 0.0381, 2: 0.0268})
    print("each level held below the run's own operating point by its own move")


def test_schematic_decks_reach_the_tail_gate():
    assert [path.name for path in SCHEMATIC["cells"]] == [f"{cell}.spice" for cell in pnoise.SCHEMATIC_CELLS]
    assert SCHEMATIC["header"] == ENVIRONMENT["header"]
    text = pnoise.inner_small_signal(SCHEMATIC, 0.6)
    assert "/cases/cells.spice" not in text and "design/qvco_core.spice" in text
    assert re.findall(r"^noise (v\(.*?\)) ", text, flags=re.M) == ["v(xdut.xcore.xcell_ip.tail_gate)"]
    assert "iprobe_tail xdut.nbias xdut.xcore.xcell_ip.tail_gate dc 0 ac 0" in text
    assert "let across_tail = v(xdut.xcore.xcell_ip.tail_gate) - v(xdut.nbias)" in text
    push = pnoise.transient(SCHEMATIC, "tail_push", 0.6, {1: 0.03, 2: 0.03, 3: 0.03},
                            [("xdut.xcore.xcell_ip.tail_gate", "xdut.nbias", 2e-6)],
                            probes=["xdut.xcore.xcell_ip.tail_gate"])
    assert "ipush1 xdut.nbias xdut.xcore.xcell_ip.tail_gate dc 2e-06" in push
    assert "v(xdut.xcore.xcell_ip.tail_gate)" in re.search(r"^wrdata .*$", push, flags=re.M)[0]


# Measurements

def write_waves(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


LEVEL_VOLTS = {1: 0.06, 2: 0.31, 3: 0.56}


def cell_waves(t, drain_current=2e-3, gate_current=-1.5e-3, frequency=F0, levels=LEVEL_VOLTS, tune=0.6):
    phase = 2 * np.pi * frequency * t
    columns = {"time": t, "v(xdut.tune)": np.full_like(t, tune), "v(xdut.nbias)": np.full_like(t, 0.45)}
    for level, volts in levels.items():
        columns[f"v(xdut.vgb{level})"] = np.full_like(t, volts)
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
    assert [pnoise.level(result, f"xdut.vgb{level}") for level in (1, 2, 3)] == pytest.approx([0.06, 0.31, 0.56])
    assert result["port_power"] == pytest.approx(4 * (0.3 * 2e-3 + 0.2 * 1.5e-3) / 2, rel=0.01)
    assert result["winding_loss"] == pytest.approx(4 * 10.0 * (1.5e-3 ** 2 + 0.4e-3 ** 2) / 2, rel=0.01)
    assert "port_power" not in pnoise.settled(path)


def test_settled_levels_between_samples(tmp_path):
    # Off the sample grid a constant level must still read exactly, whatever the frequency
    t = np.arange(0, 8e-9, 2e-12)
    for frequency in (8.0123e9, 7.9871e9):
        path = tmp_path / "waves.txt"
        write_waves(path, cell_waves(t, frequency=frequency))
        result = pnoise.settled(path)
        assert result["f0"] == pytest.approx(frequency, rel=1e-4)
        assert pnoise.level(result, "xdut.vgb3") == pytest.approx(0.56, rel=1e-9)
        assert pnoise.level(result, "xdut.d_ip") == pytest.approx(0.6, abs=1e-4)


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

    # A run without one of the levels
    columns = cell_waves(t)
    del columns["v(xdut.vgb2)"]
    write_waves(path, columns)
    with pytest.raises(MeasureError, match="no vector v\\(xdut.vgb2\\)"):
        pnoise.settled(path)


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


def write_noise(path, devices):
    """An ngspice noise rawfile, flat from 0.99 to 1.01 MHz, from each device's components in V/rtHz."""
    names, values = ["frequency", "inoise_spectrum"], [None, 1e-12]
    for device, components in devices.items():
        names.append(f"onoise_{device}")
        values.append(math.sqrt(sum(value ** 2 for value in components.values())))
        for component, value in components.items():
            names.append(f"onoise_{device}_{component}")
            values.append(value)
    total = math.sqrt(sum(value ** 2 for name, value in zip(names, values) if name[7:] in devices))
    names.append("onoise_spectrum")
    values.append(total)
    lines = ["Title: noise case", "Date: none", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'frequency' if number == 0 else 'voltage-density'}"
              for number, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate((0.99e6, 1e6, 1.01e6)):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def thermal(nano):
    return {"body thermal noise": nano * 1e-9}


def level_places(level, x17_flicker, x17_channel, x4, x172, xmn1):
    return {**{f"n.xdut.xvbias.{name}.nr1": thermal(value) for name, value in STRING[level].items()},
            "n.xdut.xcore.x17.nsg13_lv_pmos": {"flicker noise": x17_flicker * 1e-9,
                                                "channel thermal noise": x17_channel * 1e-9},
            "n.xdut.xcore.x4.nr1": thermal(x4), "n.xdut.xcore.x172_1.nr1": thermal(x172),
            "n.xdut.xbias.xmn1.nsg13_lv_nmos": {"flicker": xmn1 * 1e-9}}


# Noise in nV/rtHz at each node the lines read, by device
STRING = {1: {"xrbottom": 6, "xrlower": 3}, 2: {"xrlower": 4, "xrupper": 5}, 3: {"xrupper": 3, "xrtop": 7}}
PLACES = {
    "tune": {"rtune": {"thermal": 4e-9}, "n.xdut.xvbias.xrtune.nr1": thermal(2), "n.xdut.xcore.x4.nr1": thermal(0.1),
             "n.xdut.xcore.x172_1.nr1": thermal(0.3)},
    "vgb1": level_places(1, 1, 2, 1.5, 5, 0.5), "vgb2": level_places(2, 0.5, 0, 1, 2, 1),
    "vgb3": level_places(3, 0, 0, 0.5, 0, 1.5),
    "nbias": {"n.xdut.xbias.xmn1.nsg13_lv_nmos": {"flicker": 12e-9, "channel": 16e-9},
              "n.xdut.xbias.xtie.nr1": thermal(10), "n.xdut.xcore.x17.nsg13_lv_pmos": {"flicker": 3e-9},
              "rref": {"thermal": 0.1e-9}}}
KVCO, K_LEVELS, K_NBIAS = -3e9, {1: 0.4e9, 2: 1.5e9, 3: 0.2e9}, 1e9


def copy_noise(folder, places=PLACES):
    for node, devices in places.items():
        write_noise(folder / f"noise_{node}.raw", devices)


def dbc(power):
    return 10 * math.log10(power / 2e12)


def test_noise_writer_reads_back(tmp_path):
    write_noise(tmp_path / "noise.raw", PLACES["nbias"])
    total, devices, components = pnoise.noise_parts(tmp_path / "noise.raw", 1e6)
    assert total == pytest.approx(509.01e-18)
    assert devices["n.xdut.xbias.xmn1.nsg13_lv_nmos"] == pytest.approx(400e-18)
    assert components["n.xdut.xcore.x17.nsg13_lv_pmos"] == pytest.approx({"flicker": 9e-18})


def test_fm_figures_group_by_place(tmp_path):
    copy_noise(tmp_path)
    fm = pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS)
    for name, value in fm.items():
        report(name, value)

    # The string on each level with that level's push, and the three levels in power
    levels = {1: 0.4e9 ** 2 * 45e-18, 2: 1.5e9 ** 2 * 41e-18, 3: 0.2e9 ** 2 * 58e-18}
    for level, power in levels.items():
        assert fm[f"pn_level{level}_dbc"] == pytest.approx(dbc(power))
    assert fm["pn_levels_dbc"] == pytest.approx(dbc(sum(levels.values())))
    assert fm["pn_levels_dbc"] == pytest.approx(-102.934, abs=1e-3)

    # xmn1 reaches nbias (20 nV) and the levels (0.5, 1, 1.5 nV) coherently, xtie nbias alone (10 nV)
    assert fm["pn_nbias_dbc"] == pytest.approx(dbc((1e9 * 20e-9 + 0.4e9 * 0.5e-9 + 1.5e9 * 1e-9 + 0.2e9 * 1.5e-9) ** 2
                                                   + (1e9 * 10e-9) ** 2))

    # The tune feed apart, and the rest of tune
    assert fm["pn_vtune_feed_dbc"] == pytest.approx(measure.fm_density_dbc(KVCO, 16e-18, 1e6))
    assert fm["pn_tune_dbc"] == pytest.approx(dbc(9e18 * (4 + 0.01 + 0.09) * 1e-18))

    # x17's flicker on vgb1 (1 nV), vgb2 (0.5 nV) and nbias (3 nV); its channel noise and x4 go to the rest
    assert fm["pn_flicker_dbc"] == pytest.approx(dbc((0.4e9 * 1e-9 + 1.5e9 * 0.5e-9 + 1e9 * 3e-9) ** 2))
    x4 = 0.4e9 * 1.5e-9 + 1.5e9 * 1e-9 + 0.2e9 * 0.5e-9
    x172 = 0.4e9 * 5e-9 + 1.5e9 * 2e-9
    assert fm["pn_rest_dbc"] == pytest.approx(dbc((0.4e9 * 2e-9) ** 2 + x4 ** 2 + x172 ** 2))


def test_fm_figures_keep_each_level_on_its_own_push(tmp_path):
    # Unequal pushes in two orders, each level line on its own level's push alone
    copy_noise(tmp_path)
    string = {1: 45e-18, 2: 41e-18, 3: 58e-18}
    for pushes in ({1: 0.2e9, 2: 1.5e9, 3: 0.4e9}, {1: 1.5e9, 2: 0.4e9, 3: 0.2e9}):
        fm = pnoise.fm_figures(tmp_path, KVCO, pushes, K_NBIAS)
        for level, power in string.items():
            assert fm[f"pn_level{level}_dbc"] == pytest.approx(dbc(pushes[level] ** 2 * power))
        print("levels line " + ", ".join(f"{fm[f'pn_level{level}_dbc']:.2f}" for level in string) + " dBc/Hz")


def test_fm_figures_reject_missing_groups(tmp_path):
    def renamed(old, new, nodes):
        return {node: {name.replace(old, new): value for name, value in devices.items()} if node in nodes else devices
                for node, devices in PLACES.items()}

    levels = ["vgb1", "vgb2", "vgb3"]
    cases = {"core renamed": renamed("xdut.xcore.", "xdut.xother.", [*levels, "nbias"]),
             "string renamed": renamed("xdut.xvbias.", "xdut.xother.", levels),
             "bias renamed": renamed("xdut.xbias.", "xdut.xother.", ["nbias"])}
    for name, places in cases.items():
        copy_noise(tmp_path, places)
        with pytest.raises(MeasureError, match="string, the bias or the core"):
            pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS)
        print(f"{name}: rejected")
    for node in ("noise_nbias.raw", "noise_vgb3.raw"):
        copy_noise(tmp_path)
        (tmp_path / node).unlink()
        with pytest.raises((MeasureError, OSError)):
            pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS)
    copy_noise(tmp_path)
    (tmp_path / "noise_vgb2.raw").write_text((tmp_path / "noise_vgb2.raw").read_text()[:400])
    with pytest.raises(MeasureError, match="garbled"):
        pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS)
    copy_noise(tmp_path)
    with pytest.raises(KeyError):
        pnoise.fm_figures(tmp_path, KVCO, {1: 0.4e9, 2: 1.5e9}, K_NBIAS)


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


TAIL = {"n.xdut.xcore.xcell_ip.xrtail.nr1": thermal(19), "n.xdut.xcore.xcell_in.xrtail.nr1": thermal(2),
        "n.xdut.xbias.xtie.nr1": thermal(12)}


def test_inner_figures_take_each_tail_resistor_on_its_own_gate(tmp_path):
    write_noise(tmp_path / "noise_tail.raw", TAIL)
    lines = pnoise.inner_figures(tmp_path, {"tail": -0.1e9})
    report("pn_tail_r_dbc", lines["pn_tail_r_dbc"])

    # 19 nV from cell ip's own resistor, four times; cell in's share and the bias are left out
    assert lines == {"pn_tail_r_dbc": pytest.approx(dbc(4 * 0.1e9 ** 2 * 361e-18))}
    assert lines["pn_tail_r_dbc"] == pytest.approx(-111.415, abs=1e-3)


def test_inner_figures_reject_a_missing_resistor(tmp_path):
    write_noise(tmp_path / "noise_tail.raw", {name.replace("xcell_ip", "xcell_qp"): value for name, value in TAIL.items()})
    with pytest.raises(MeasureError, match="own resistor"):
        pnoise.inner_figures(tmp_path, {"tail": 0.1e9})
    (tmp_path / "noise_tail.raw").write_text("Title: noise case\n")
    with pytest.raises(MeasureError, match="garbled"):
        pnoise.inner_figures(tmp_path, {"tail": 0.1e9})


# Pushes and the preset

def write_impedance(folder, name, ohms):
    text = f" frequency across_{name} across_{name}\n 10 {ohms} -0.2\n 31.6 {ohms} -0.6\n"
    (folder / f"impedance_{name}.txt").write_text(text)


def test_push_currents_from_the_dc_resistance(tmp_path):
    write_impedance(tmp_path, "nbias_push", 2.13e3)
    sized = pnoise.push_currents(tmp_path, pnoise.PUSHES)
    assert sized == {"nbias_push": ("xdut.nbias", "0", pytest.approx(20e-3 / 2.13e3))}
    assert sized["nbias_push"][2] == pytest.approx(9.390e-6, rel=1e-3)
    for name in pnoise.EXTRACTED_PUSHES:
        write_impedance(tmp_path, name, 63.46e3 * int(name[-1]))
    assert pnoise.dc_resistances(tmp_path, pnoise.EXTRACTED_PUSHES) == pytest.approx(
        {f"extracted_{side}{level}": 63.46e3 * level for level in (1, 2, 3) for side in ("gate", "drain")})
    slices = pnoise.push_currents(tmp_path, pnoise.EXTRACTED_PUSHES)
    assert slices["extracted_drain3"] == ("xdut.xcore.xcell_ip_drain_var3", "xdut.vgb3", pytest.approx(40e-3 / 190.38e3))
    for ohms in (-2.13e3, 0):
        write_impedance(tmp_path, "nbias_push", ohms)
        with pytest.raises(MeasureError, match="DC resistance"):
            pnoise.push_currents(tmp_path, pnoise.PUSHES)
    (tmp_path / "impedance_nbias_push.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pnoise.push_currents(tmp_path, pnoise.PUSHES)


# String resistors in Mohm, vdd to vgb3, vgb3 to vgb2, vgb2 to vgb1 and vgb1 to vss
STRING_OHMS = (0.74e6, 0.29e6, 0.29e6, 0.07e6)


def string_conductance(top, upper, lower, bottom):
    return np.array([[1 / lower + 1 / bottom, -1 / lower, 0], [-1 / lower, 1 / lower + 1 / upper, -1 / upper],
                     [0, -1 / upper, 1 / upper + 1 / top]])


def write_level_impedances(folder, matrix):
    for level in (1, 2, 3):
        header = "frequency " + " ".join(f"v(xdut.vgb{row}) v(xdut.vgb{row})" for row in (1, 2, 3))
        values = " ".join(f"{matrix[row, level - 1]:.12g} -1" for row in range(3))
        (folder / f"impedance_vgb{level}_push.txt").write_text(f"{header}\n 10 {values}\n 31.6 {values}\n")


def test_level_push_currents_hold_the_other_levels(tmp_path):
    conductance = string_conductance(*STRING_OHMS)
    matrix = np.linalg.inv(conductance)
    write_level_impedances(tmp_path, matrix)
    sized = pnoise.level_push_currents(tmp_path)
    assert pnoise.level_matrix(tmp_path) == pytest.approx(matrix)

    # 20 mV on vgb1 alone takes 20 mV over the bottom and lower resistors, and draws the lower one's from vgb2
    nodes = [node for node, _, _ in sized["vgb1_push"]]
    assert nodes == ["xdut.vgb1", "xdut.vgb2", "xdut.vgb3"] and {back for _, back, _ in sized["vgb1_push"]} == {"0"}
    assert [amps for _, _, amps in sized["vgb1_push"]] == pytest.approx(
        [20e-3 / 0.29e6 + 20e-3 / 0.07e6, -20e-3 / 0.29e6, 0], abs=1e-12)
    for level in (1, 2, 3):
        currents = np.array([amps for _, _, amps in sized[f"vgb{level}_push"]])
        assert matrix @ currents == pytest.approx(20e-3 * np.eye(3)[level - 1], abs=1e-9)
    assert sized["vgb3_push"][2][2] == pytest.approx(20e-3 / 0.29e6 + 20e-3 / 0.74e6)


def test_level_push_currents_reject_bad_impedances(tmp_path):
    matrix = np.linalg.inv(string_conductance(*STRING_OHMS))
    cases = {"singular": np.ones((3, 3)) * 1e5, "impedances": matrix * np.array([1, -1, 1])[None, :]}
    for message, garbled in cases.items():
        write_level_impedances(tmp_path, garbled)
        with pytest.raises(MeasureError, match=message):
            pnoise.level_push_currents(tmp_path)
        print(f"{message}: rejected")
    write_level_impedances(tmp_path, matrix)
    path = tmp_path / "impedance_vgb2_push.txt"
    path.write_text(path.read_text().replace("v(xdut.vgb3)", "v(xdut.vgb)"))
    with pytest.raises(MeasureError, match="no vector v\\(xdut.vgb3\\)"):
        pnoise.level_push_currents(tmp_path)
    path.unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pnoise.level_push_currents(tmp_path)


def run(f0, levels=LEVEL_VOLTS, **others):
    values = {f"v(xdut.vgb{level})": volts for level, volts in levels.items()}
    values.update({f"v(xdut.{node})": volts for node, volts in others.items()})
    return {"path": Path("case.txt"), "f0": f0, "levels": values}


def test_level_pushes_solve_the_three_runs():
    # Unequal pushes, and runs that still move the held levels a little
    pushes = {1: 0.3e9, 2: 1.2e9, 3: -0.1e9}
    moves = {1: (20e-3, 1e-3, -0.5e-3), 2: (2e-3, 20e-3, 3e-3), 3: (0, -2e-3, 20e-3)}
    base = run(F0)
    runs = {}
    for level, move in moves.items():
        volts = {number: LEVEL_VOLTS[number] + step for number, step in zip((1, 2, 3), move)}
        runs[level] = run(F0 + sum(pushes[number] * step for number, step in zip((1, 2, 3), move)), volts)
    found = pnoise.level_pushes(base, runs)
    for level, value in found.items():
        report(f"kvgb{level}_ghz_per_v", value / 1e9)
    assert found == pytest.approx(pushes, rel=1e-9)

    # Each level's own move alone would read vgb2's push 1.25 % high and vgb3's 2.2 times over
    alone = {level: (runs[level]["f0"] - F0) / moves[level][level - 1] for level in (1, 2, 3)}
    assert alone[2] / pushes[2] == pytest.approx(1.0125) and alone[3] / pushes[3] == pytest.approx(2.2)

    # Take the levels' own moves out of a tune step
    up = run(F0 + 50e6 + 0.3e9 * 1e-3 - 0.1e9 * 2e-3, {1: 0.061, 2: 0.31, 3: 0.562}, tune=0.625)
    down = run(F0, tune=0.575)
    assert pnoise.sensitivity(up, down, 0.05, found) == pytest.approx(1e9)
    assert pnoise.sensitivity(down, up, -0.05, found) == pytest.approx(1e9)


def test_level_pushes_reject_runs_that_move_the_held_levels():
    base = run(F0)
    good = {level: run(F0 + 10e6, {number: LEVEL_VOLTS[number] + (20e-3 if number == level else 1e-3)
                                   for number in (1, 2, 3)}) for level in (1, 2, 3)}
    pnoise.level_pushes(base, good)
    for level in (1, 3):
        runs = dict(good)
        runs[level] = run(F0 + 10e6, {number: LEVEL_VOLTS[number] + 15e-3 for number in (1, 2, 3)})
        with pytest.raises(MeasureError, match=f"pushes of vgb{level} moved"):
            pnoise.level_pushes(base, runs)
        print(f"vgb{level} push moving the others: rejected")
    runs = dict(good)
    del runs[2]["levels"]["v(xdut.vgb2)"]
    with pytest.raises(MeasureError, match="no vector v\\(xdut.vgb2\\)"):
        pnoise.level_pushes(base, runs)


def test_start_move_reads_each_replica(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    columns = cell_waves(t)
    # A stiff level moves little while the gates follow the tank level
    moves = {1: 0.038, 2: 0.03, 3: 0.021}
    for level, move in moves.items():
        columns[f"v(xdut.vgb{level})"] = LEVEL_VOLTS[level] + 0.003 * (1 - np.exp(-t / 1e-9))
        columns[f"v(replica_gate{level})"] = LEVEL_VOLTS[level] + move * (1 - np.exp(-t / 1e-9))
    write_waves(tmp_path / "start.txt", columns)
    found = pnoise.start_move(tmp_path / "start.txt")
    for level, move in found.items():
        report(f"move{level}_mv", move * 1e3)
    assert found == pytest.approx({level: move * (1 - np.exp(-6.5)) for level, move in moves.items()}, rel=0.01)
    del columns["v(replica_gate2)"]
    write_waves(tmp_path / "start.txt", columns)
    with pytest.raises(MeasureError, match="replica_gate2"):
        pnoise.start_move(tmp_path / "start.txt")


# Slice resistors with sign

CELL_RESISTORS = {"ip_gate": "x172", "ip_drain": "x522", "qp_gate": "x735", "qp_drain": "x471",
                  "in_gate": "x425", "in_drain": "x676", "qn_gate": "x151", "qn_drain": "x329"}
RESISTORS = {f"{name}{level}": f"{instance}_{level}" for name, instance in CELL_RESISTORS.items() for level in (1, 2, 3)}
SLICE_PUSHES = {"gate1": 0.02e9, "drain1": 0.03e9, "gate2": 0.1e9, "drain2": 0.15e9, "gate3": 0.01e9, "drain3": 0.02e9}
SLICE_OHMS = {name: 66e3 for name in SLICE_PUSHES}


def test_gate_resistors_from_the_netlist(tmp_path):
    found = pnoise.gate_resistors(CASES / "noise_core_netlist.txt")
    assert found == RESISTORS and len(found) == 24
    text = (CASES / "noise_core_netlist.txt").read_text()
    line = re.search(r"^X172_2 .*$", text, flags=re.M)[0]
    cases = {"missing": (text.replace(line, ""), "0 rhigh between vgb2 and xdut.xcore.xcell_ip_gate_var2"),
             "twice": (text.replace(line, f"{line}\n{line}"), "2 rhigh"),
             "wrong level": (text.replace(line, line.replace(" vgb2 ", " vgb1 ")), "0 rhigh between vgb2"),
             "no core": (text.replace("subckt qvco_core", "subckt other_core"), "no qvco_core")}
    for name, (garbled, message) in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(garbled)
        with pytest.raises(MeasureError, match=message):
            pnoise.gate_resistors(path)
        print(f"{name}: rejected")
    with pytest.raises(OSError):
        pnoise.gate_resistors(tmp_path / "none.spice")


def test_gate_deck_drives_each_of_cell_ip_slices_alone():
    text = pnoise.gate_small_signal(ENVIRONMENT, 0.6)
    assert ".include /cases/cells.spice" in text and "design/qvco_core.spice" not in text
    nodes = list(pnoise.TUNING_GATES.values())
    assert len(set(nodes)) == 24 and all(re.fullmatch(r"xdut\.xcore\.xcell_(ip|in|qp|qn)_(gate|drain)_var[123]", node)
                                         for node in nodes)
    assert "noise " not in text
    assert re.findall(r"^itransfer_\w+ .*$", text, flags=re.M) == [
        f"itransfer_{side}{level} xdut.vgb{level} xdut.xcore.xcell_ip_{side}_var{level} dc 0 ac 0"
        for level in (1, 2, 3) for side in ("gate", "drain")]
    assert "iprobe_extracted_drain2 xdut.vgb2 xdut.xcore.xcell_ip_drain_var2 dc 0 ac 0" in text

    # Each transfer run drives one source and writes every slice gate, the levels and tune
    control = text[text.index(".control"):].splitlines()
    for name in pnoise.SLICES:
        on = control.index(f"alter @itransfer_{name}[acmag] = 1")
        assert control[on + 1].startswith("ac lin 3 990000 1.01e+06")
        written = control[on + 2].split()
        assert written[1] == f"transfer_{name}.txt" and len(written) == 2 + 24 + 3 + 1
        assert written[-4:] == ["v(xdut.vgb1)", "v(xdut.vgb2)", "v(xdut.vgb3)", "v(xdut.tune)"]
        assert control[on + 3] == f"alter @itransfer_{name}[acmag] = 0"
    print(f"{len(pnoise.SLICES)} transfer runs, one source each")


def write_transfers(folder, reach):
    frequencies = np.array([0.99e6, 1e6, 1.01e6])
    nodes = [*pnoise.TUNING_GATES.values(), "xdut.vgb1", "xdut.vgb2", "xdut.vgb3", "xdut.tune"]
    for name in pnoise.SLICES:
        header = ["frequency"] + [f"v({node})" for node in nodes for _ in "ri"]
        data = [frequencies]
        for node in nodes:
            value = complex(reach(name, node))
            data += [np.full(3, value.real), np.full(3, value.imag)]
        np.savetxt(folder / f"transfer_{name}.txt", np.column_stack(data), header=" ".join(header), comments="")


def alike(own=60e3, others=-2e3, level=-1e3, tune=10.0):
    """Own slice gate, the other gates on its level, its level and tune in ohm; nothing on the other levels."""
    def reach(name, node):
        number = name[-1]
        if node == pnoise.TUNING_GATES[f"ip_{name}"]:
            return own
        if node == "xdut.tune":
            return tune
        if node.startswith("xdut.vgb"):
            return level if node.endswith(number) else 0
        return others if node.endswith(number) else 0
    return reach


def slice_line(kvco, own=60e3, others=-2e3, tune=10.0, pushes=SLICE_PUSHES, kelvin=300.0):
    """The line by hand: each slice's own gate, the seven others on its level and tune, four cells in power."""
    total = 0.0
    for name, push in pushes.items():
        level = [k for other, k in pushes.items() if other[-1] == name[-1]]
        shift = own * push + others * (4 * sum(level) - push) + tune * kvco
        total += 4 * shift ** 2 * 4 * 1.380649e-23 * kelvin / 66e3
    return 10 * math.log10(total / 2e12)


def test_gate_figures_signed_sum(tmp_path):
    write_transfers(tmp_path, alike())
    line = pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0)
    report("pn_gate_r_dbc", line)
    assert line == pytest.approx(slice_line(-2.5e9), abs=1e-6)
    # vgb2's drain side: 60e3 * 0.15e9 - 2e3 * 0.85e9 - 25e9 = 7.275e12 Hz/A, the largest of the six
    assert line == pytest.approx(-104.2910, abs=1e-4)

    # The level's own move carries no push
    write_transfers(tmp_path, alike(level=-30e3))
    assert pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0) == pytest.approx(line)

    # Tune's path adds with the sign of Kvco
    write_transfers(tmp_path, alike(tune=400.0))
    lines = {kvco: pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, kvco, 300.0) for kvco in (-2.5e9, 2.5e9)}
    for kvco, value in lines.items():
        assert value == pytest.approx(slice_line(kvco, tune=400.0), abs=1e-6)
    assert lines[2.5e9] - lines[-2.5e9] == pytest.approx(3.4265, abs=1e-3)

    # The other gates moving with their own gate add instead
    write_transfers(tmp_path, alike(others=2e3))
    swapped = pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0)
    report("pn_gate_r_swapped_dbc", swapped)
    assert swapped == pytest.approx(slice_line(-2.5e9, others=2e3), abs=1e-6) and swapped > line + 1

    # Twice the resistance, half the noise current
    doubled = pnoise.gate_figures(tmp_path, {name: 132e3 for name in SLICE_OHMS}, SLICE_PUSHES, -2.5e9, 300.0)
    assert swapped - doubled == pytest.approx(3.0103, abs=1e-4)


def test_gate_figures_cancel_a_balanced_resistor(tmp_path):
    # -60 kohm / 7 on the other gates of level 1 cancels its gate side when all eight push alike
    pushes = {**SLICE_PUSHES, "gate1": 0.02e9, "drain1": 0.02e9}
    write_transfers(tmp_path, alike(others=-60e3 / 7, tune=0))
    line = pnoise.gate_figures(tmp_path, SLICE_OHMS, pushes, -2.5e9, 300.0)
    rest = {name: push for name, push in pushes.items() if not name.endswith("1")}
    assert line == pytest.approx(slice_line(0, others=-60e3 / 7, tune=0, pushes=rest), abs=1e-6)
    print(f"level 1 cancelled, levels 2 and 3 alone {line:.4f} dBc/Hz")


def test_gate_figures_reject_bad_inputs(tmp_path):
    write_transfers(tmp_path, alike(own=-60e3))
    with pytest.raises(MeasureError, match="moves it by"):
        pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0)
    write_transfers(tmp_path, alike())
    for ohms in (0.0, -66e3, math.nan):
        with pytest.raises(MeasureError, match="resistance"):
            pnoise.gate_figures(tmp_path, {**SLICE_OHMS, "drain3": ohms}, SLICE_PUSHES, -2.5e9, 300.0)
    with pytest.raises(KeyError):
        pushes = {name: push for name, push in SLICE_PUSHES.items() if name != "gate2"}
        pnoise.gate_figures(tmp_path, SLICE_OHMS, pushes, -2.5e9, 300.0)

    # A transfer file with a gate missing, one of a transient, one outside 1 MHz and none
    path = tmp_path / "transfer_drain2.txt"
    text = path.read_text()
    header = text.splitlines()[0]
    cases = {"no vector": text.replace("v(xdut.xcore.xcell_qp_gate_var3)", "v(xdut.xcore.xcell_qp_other)"),
             "not an .ac vector": "\n".join([header.replace(" v(xdut.tune) v(xdut.tune)", " v(xdut.tune) v(xdut.tune_)")]
                                            + text.splitlines()[1:]),
             "outside": text.replace("1.000000000000000000e+06", "1.005000000000000000e+06")
                            .replace("9.900000000000000000e+05", "1.002000000000000000e+06")}
    for message, garbled in cases.items():
        path.write_text(garbled)
        with pytest.raises(MeasureError, match=message):
            pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0)
        print(f"{message}: rejected")
    path.unlink()
    with pytest.raises(MeasureError, match="no such file"):
        pnoise.gate_figures(tmp_path, SLICE_OHMS, SLICE_PUSHES, -2.5e9, 300.0)


def test_fm_figures_leave_the_slice_resistors_out_of_tune_and_rest(tmp_path):
    copy_noise(tmp_path)
    both = pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS)
    apart = pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS, ["x172_1"])
    x4 = 0.4e9 * 1.5e-9 + 1.5e9 * 1e-9 + 0.2e9 * 0.5e-9
    assert apart["pn_rest_dbc"] == pytest.approx(dbc((0.4e9 * 2e-9) ** 2 + x4 ** 2))
    assert apart["pn_tune_dbc"] == pytest.approx(dbc(9e18 * (4 + 0.01) * 1e-18))
    assert apart["pn_rest_dbc"] < both["pn_rest_dbc"] and apart["pn_tune_dbc"] < both["pn_tune_dbc"]
    kept = [name for name in both if name not in ("pn_rest_dbc", "pn_tune_dbc")]
    assert {name: apart[name] for name in kept} == pytest.approx({name: both[name] for name in kept})
    with pytest.raises(MeasureError, match="no noise from x172_4"):
        pnoise.fm_figures(tmp_path, KVCO, K_LEVELS, K_NBIAS, ["x172_1", "x172_4"])


def slice_runs(folder, shifts):
    t = np.arange(0, 8e-9, 2e-12)
    nodes = [node for node, _, _ in pnoise.EXTRACTED_PUSHES.values()]
    runs = {"nominal": (F0, None), **{f"extracted_{name}_push": (F0 + shift, name) for name, shift in shifts.items()}}
    for name, (frequency, pushed) in runs.items():
        columns = cell_waves(t, frequency=frequency)
        for node in nodes:
            moved = 0.04 if pushed and node.endswith(f"{pnoise.SIDES[pushed[:-1]]}{pushed[-1]}") else 0.0
            columns[f"v({node})"] = np.full_like(t, 0.2 + moved)
        write_waves(folder / f"{name}.txt", columns)
    return columns


def test_inner_pushes_on_the_extracted_core(tmp_path):
    shifts = {"gate1": 0.8e6, "drain1": 1.2e6, "gate2": 4e6, "drain2": 6e6, "gate3": -0.4e6, "drain3": 0.2e6}
    columns = slice_runs(tmp_path, shifts)
    pushes = pnoise.inner_pushes(tmp_path, pnoise.EXTRACTED_PUSHES, "nominal")
    assert pushes == pytest.approx({f"extracted_{name}": shift / 0.04 for name, shift in shifts.items()}, rel=0.01)

    del columns["v(xdut.xcore.xcell_ip_drain_var3)"]
    write_waves(tmp_path / "extracted_drain3_push.txt", columns)
    with pytest.raises(MeasureError, match="no vector"):
        pnoise.inner_pushes(tmp_path, pnoise.EXTRACTED_PUSHES, "nominal")


def test_slice_pushes_must_add_up_to_each_level():
    measured = {f"extracted_{name}": push for name, push in SLICE_PUSHES.items()}
    k_levels = {1: 0.2e9, 2: 1.0e9, 3: 0.12e9}
    assert pnoise.slice_pushes(measured, k_levels) == SLICE_PUSHES
    assert pnoise.slice_pushes(measured, {1: 0.185e9, 2: 1.09e9, 3: 0.125e9}) == SLICE_PUSHES

    # A level 20 % off, the first and then the last, the opposite sign, no push and a NaN
    for level in (1, 3):
        for scale in (0.8, 1.2, -1, 0.0, math.nan):
            with pytest.raises(MeasureError, match=f"apart: vgb{level} "):
                pnoise.slice_pushes(measured, {**k_levels, level: k_levels[level] * scale})
        print(f"vgb{level} apart: rejected")
    with pytest.raises(MeasureError, match="vgb1 .*, vgb2 "):
        pnoise.slice_pushes(measured, {1: 0.1e9, 2: 2e9, 3: 0.12e9})
    with pytest.raises(MeasureError, match="apart: vgb2 "):
        pnoise.slice_pushes({**measured, "extracted_drain2": math.nan}, k_levels)
    with pytest.raises(KeyError):
        pnoise.slice_pushes({name: push for name, push in measured.items() if name != "extracted_gate3"}, k_levels)
