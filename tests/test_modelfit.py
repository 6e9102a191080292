# Model fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import modelfit  # noqa: E402
from measure import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * modelfit.FIT_FREQUENCY
BRIDGE = 100e-15
SHUNT = 20e-15


def synthetic_core(bridge=BRIDGE, shunt=SHUNT, link=0.0, gm=0.0, loss=0.0):
    """Admittance of a core made of one capacitor across each winding and one to ground on every net.

    With a link, each drain feeds the next gate of the ring through a conductance, and
    with gm each gate drives its own drain. A loss puts a conductance beside each
    capacitor to ground.
    """
    y = np.zeros((8, 8), complex)

    def branch(a, b, value):
        i, j = modelfit.INDEX[a], modelfit.INDEX[b]
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    for cell in modelfit.PHASES:
        branch(f"g_{cell}", f"d_{cell}", 1j * OMEGA * bridge)
        for side in "gd":
            y[modelfit.INDEX[f"{side}_{cell}"], modelfit.INDEX[f"{side}_{cell}"]] += 1j * OMEGA * shunt + loss
    for drain, gate in (("ip", "qn"), ("qn", "in"), ("in", "qp"), ("qp", "ip")):
        branch(f"d_{drain}", f"g_{gate}", link)
    for cell in modelfit.PHASES:
        y[modelfit.INDEX[f"d_{cell}"], modelfit.INDEX[f"g_{cell}"]] += gm
    return y


def write_ac(folder, admittance, prefix="ac_", frequencies=(7.6e9, 8e9, 8.4e9)):
    # One file a driven port, as ngspice writes complex vectors
    for column in range(8):
        names = " ".join(f"i(vdrive_{port}) i(vdrive_{port})" for port in modelfit.PORTS)
        rows = []
        for f in frequencies:
            currents = -admittance[:, column] * (1 if f == modelfit.FIT_FREQUENCY else 1.1)
            rows.append(f"{f:.10e} " + " ".join(f"{c.real:.10e} {c.imag:.10e}" for c in currents))
        (folder / f"{prefix}{column}.txt").write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")


# Loop reduction

def test_loop_capacitance_known_answer():
    # Each half is the bridge with half of the two shunts across it, and the halves are in series
    loop, voltages = modelfit.loop_admittance(synthetic_core())
    expected = (BRIDGE + SHUNT / 2) / 2
    print(f"loop capacitance {loop[0, 0].imag / OMEGA * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
    assert loop[0, 0].imag / OMEGA == pytest.approx(expected, rel=1e-9)
    assert loop[1, 1].imag / OMEGA == pytest.approx(expected, rel=1e-9)
    assert abs(loop[0, 1]) < 1e-12 * abs(loop[0, 0])

    # Each drain carries a quarter of the loop voltage, gate opposite
    assert abs(voltages[modelfit.INDEX["d_ip"]]) == pytest.approx(0.25, rel=1e-9)
    assert voltages[modelfit.INDEX["g_ip"]] == pytest.approx(-voltages[modelfit.INDEX["d_ip"]], rel=1e-9)


def test_ring_link_is_antisymmetric():
    # Q into I and I into Q differ in sign around the ring, once the gates drive the drains
    passive, _ = modelfit.loop_admittance(synthetic_core(link=1e-4))
    assert abs(passive[0, 1]) < 1e-12 * abs(passive[0, 0])
    loop, _ = modelfit.loop_admittance(synthetic_core(link=1e-4, gm=5e-3))
    print(f"links {loop[0, 1]:.4g} and {loop[1, 0]:.4g}")
    assert abs(loop[0, 1]) > 1e-6
    assert loop[1, 0] == pytest.approx(-loop[0, 1], rel=1e-6)


def test_winding_loop_from_transformer():
    inductance, loss = modelfit.winding_loop({"l": 1e-9, "k": 0.6, "r": 6.7})
    assert inductance == pytest.approx(3.2e-9)
    assert loss == pytest.approx(13.4)


# Reading the runs

def test_load_admittance_reads_the_fit_frequency(tmp_path):
    core = synthetic_core(link=1e-4, gm=5e-3)
    write_ac(tmp_path, core, prefix="fit_3_")
    read = modelfit.load_admittance(tmp_path, "fit_3_")
    assert np.allclose(read, core, rtol=1e-9, atol=1e-15)


def test_load_admittance_fails_on_missing_file(tmp_path):
    write_ac(tmp_path, synthetic_core())
    (tmp_path / "ac_5.txt").unlink()
    with pytest.raises(MeasureError):
        modelfit.load_admittance(tmp_path)


def test_load_admittance_fails_without_the_fit_frequency(tmp_path):
    write_ac(tmp_path, synthetic_core(), frequencies=(7.6e9, 8.4e9))
    with pytest.raises(MeasureError):
        modelfit.load_admittance(tmp_path)


def test_load_admittance_fails_on_garbled_value(tmp_path):
    write_ac(tmp_path, synthetic_core())
    path = tmp_path / "ac_2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        modelfit.load_admittance(tmp_path)


# Tuning steps

GATES = (0.07, 0.32, 0.57)
STEP_LEVELS = np.concatenate([[-0.4, -0.1, 0.12, 0.24], np.arange(0.3, 1.2001, 0.0375), [1.32, 1.5, 1.7]])


def step_case(**overrides):
    parameters = {"c_fixed": 110e-15, "c_slope": 1e-15,
                  "c_step1": 10e-15, "v_step1": 0.50, "w_step1": 0.06,
                  "c_step2": 9e-15, "v_step2": 0.77, "w_step2": 0.08,
                  "c_step3": 8e-15, "v_step3": 1.04, "w_step3": 0.1}
    parameters.update(overrides)
    values = (parameters["c_fixed"] + parameters["c_slope"] * STEP_LEVELS
              + modelfit.tuning_capacitance(parameters, STEP_LEVELS))
    return parameters, STEP_LEVELS.copy(), values


@pytest.mark.parametrize("case", [
    {},
    {"v_step1": 0.45, "v_step2": 0.74, "v_step3": 1.02},
    {"c_step1": 6e-15, "c_step3": 12e-15, "w_step1": 0.1, "w_step3": 0.05},
])
def test_step_fit_known_answer(case):
    truth, levels, values = step_case(**case)
    fitted, error = modelfit.fit_steps(levels, values, GATES)
    print("steps " + ", ".join(f"{fitted[f'c_step{k}'] * 1e15:.3f} fF at {fitted[f'v_step{k}']:.4f} V"
                               f" width {fitted[f'w_step{k}']:.4f} V" for k in modelfit.GATE_LEVELS)
          + f", error {error:.2e}")
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3, abs=1e-18), name
    assert error < 1e-4


def test_step_fit_is_not_told_the_offset():
    # Steps 0.2 V above their gates are found as readily as steps 0.45 V above
    _, levels, values = step_case()
    fitted, _ = modelfit.fit_steps(levels, values, np.array(GATES) + 0.25)
    assert [fitted[f"v_step{k}"] for k in modelfit.GATE_LEVELS] == pytest.approx([0.5, 0.77, 1.04], abs=1e-3)


def test_step_fit_fails_on_falling_capacitance():
    _, levels, values = step_case()
    with pytest.raises(MeasureError):
        modelfit.fit_steps(levels, values[::-1], GATES)


def test_step_fit_fails_on_a_ramp():
    # A straight rise leaves no three steps to find
    _, levels, _ = step_case()
    with pytest.raises(MeasureError):
        modelfit.fit_steps(levels, 110e-15 + 20e-15 * levels, GATES)


@pytest.mark.parametrize("case", [{"w_step3": 0.8}, {"w_step1": 0.002}])
def test_step_fit_fails_on_a_step_too_wide_or_too_narrow(case):
    _, levels, values = step_case(**case)
    with pytest.raises(MeasureError, match="wide"):
        modelfit.fit_steps(levels, values, GATES)


def test_step_fit_fails_on_one_falling_step():
    _, levels, values = step_case(c_step2=-9e-15)
    with pytest.raises(MeasureError):
        modelfit.fit_steps(levels, values, GATES)


@pytest.mark.parametrize("cut", ["short", "unsorted", "negative", "nan", "two_gates", "gates_unsorted", "gates_high"])
def test_step_fit_fails_on_bad_input(cut):
    _, levels, values = step_case()
    gates = list(GATES)
    if cut == "short":
        levels, values = levels[:11], values[:11]
    elif cut == "unsorted":
        levels = levels[::-1]
    elif cut == "negative":
        values = -values
    elif cut == "nan":
        values[5] = np.nan
    elif cut == "two_gates":
        gates = gates[:2]
    elif cut == "gates_unsorted":
        gates = gates[::-1]
    else:
        # No offset puts all three steps inside the sweep
        gates = [-2.0, 0.5, 3.0]
    with pytest.raises(MeasureError):
        modelfit.fit_steps(levels, values, gates)


def sharp_steps(**overrides):
    return step_case(w_step1=0.01, w_step2=0.01, w_step3=0.01, **overrides)[0]


def test_tuning_fraction_weights_each_step_by_its_size():
    parameters = sharp_steps()
    assert modelfit.tuning_fraction(parameters, -5.0) == pytest.approx(0.0, abs=1e-12)
    assert modelfit.tuning_fraction(parameters, 5.0) == pytest.approx(1.0)

    # Between steps only the lower ones have filled
    assert modelfit.tuning_fraction(parameters, 0.64) == pytest.approx(10 / 27, rel=1e-6)
    assert modelfit.tuning_fraction(parameters, 0.91) == pytest.approx(19 / 27, rel=1e-6)


def test_tuning_fraction_fails_without_steps():
    parameters, _, _ = step_case(c_step1=0.0, c_step2=0.0, c_step3=0.0)
    with pytest.raises(MeasureError):
        modelfit.tuning_fraction(parameters, 0.6)


def test_linear_terms_follow_the_fraction():
    parameters = tank_case(**sharp_steps(), g_low=-0.2e-3, g_high=-0.5e-3, gc_low=0.1e-3, gc_high=0.3e-3)
    low, high = modelfit.linear_terms(parameters, -5.0), modelfit.linear_terms(parameters, 5.0)
    assert low["g"] == pytest.approx(-0.2e-3) and high["g"] == pytest.approx(-0.5e-3)
    assert low["gc"] == pytest.approx(0.1e-3) and high["gc"] == pytest.approx(0.3e-3)
    middle = modelfit.linear_terms(parameters, 0.64)
    assert middle["g"] == pytest.approx(-0.2e-3 - 0.3e-3 * 10 / 27, rel=1e-6)


# Large signal

def tank_case(**overrides):
    parameters, _, _ = step_case()
    parameters.update({"swing_gate": 0.2, "swing_drain": 0.25, "share_gate": 0.4, "l": 3.2e-9, "r": 0.0,
                       "g_low": -0.3e-3, "g_high": -0.3e-3, "gc_low": 0.0, "gc_high": 0.0,
                       "cc_low": 0.0, "cc_high": 0.0})
    parameters.update(overrides)
    return parameters


def test_describing_capacitance_small_swing_is_small_signal():
    parameters = tank_case()
    for vtune in (0.3, 0.62, 0.77, 1.1):
        small = (parameters["c_fixed"] + parameters["c_slope"] * vtune
                 + modelfit.tuning_capacitance(parameters, vtune))
        assert modelfit.describing_capacitance(parameters, vtune, 1e-6) == pytest.approx(small, rel=1e-9)


def test_describing_capacitance_at_the_middle_step_is_half():
    # The halves swing either way, so a step averages to half at its centre, and so
    # do two equal steps placed either side of it
    parameters = tank_case(c_step1=9e-15, c_step3=9e-15, v_step1=0.52, v_step3=1.02, w_step1=0.07, w_step3=0.07)
    for amplitude in (0.1, 1.0, 3.0):
        value = modelfit.describing_capacitance(parameters, 0.77, amplitude)
        assert value == pytest.approx(110e-15 + 0.77e-15 + 13.5e-15, rel=1e-6)


def test_describing_capacitance_moves_towards_the_steps():
    # Below the steps a swing reaches into them, above them a swing reaches out
    parameters = tank_case()
    assert modelfit.describing_capacitance(parameters, 0.3, 2.0) > modelfit.describing_capacitance(parameters, 0.3, 0.0)
    assert modelfit.describing_capacitance(parameters, 1.3, 2.0) < modelfit.describing_capacitance(parameters, 1.3, 0.0)


def test_steady_frequency_of_a_plain_tank():
    # Steps of 1e-21 F leave the tank's 110 fF alone
    parameters = tank_case(c_step1=1e-21, c_step2=1e-21, c_step3=1e-21, c_slope=0.0)
    frequency, conductance = modelfit.steady_frequency(parameters, 0.6, 1.0)
    expected = 1 / (2 * math.pi * math.sqrt(3.2e-9 * 110e-15))
    print(f"plain tank at {frequency / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz")
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert conductance == pytest.approx(-0.3e-3, rel=1e-6)


def test_steady_frequency_follows_the_link_sign():
    # A conductive link from Q into I adds negative susceptance to the forward rotation, which raises it
    base = modelfit.steady_frequency(tank_case(), 0.6, 1.0)[0]
    higher = modelfit.steady_frequency(tank_case(gc_low=0.2e-3, gc_high=0.2e-3), 0.6, 1.0)[0]
    lower = modelfit.steady_frequency(tank_case(gc_low=-0.2e-3, gc_high=-0.2e-3), 0.6, 1.0)[0]
    assert lower < base < higher


def test_limiting_known_answer():
    assert modelfit.limiting(-0.3e-3, 1.0) == pytest.approx(0.4e-3)
    assert modelfit.limiting(-0.3e-3, 2.0) == pytest.approx(0.1e-3)


@pytest.mark.parametrize("conductance, amplitude", [(0.1e-3, 1.0), (0.0, 1.0), (-0.1e-3, 0.0)])
def test_limiting_fails_without_gain_or_swing(conductance, amplitude):
    with pytest.raises(MeasureError):
        modelfit.limiting(conductance, amplitude)


def test_start_kick_known_answer():
    # 110 fF at 1 V takes 110 fC, which a 10 ps Gaussian carries at 6.206 mA peak
    parameters = tank_case(c_step1=1e-21, c_step2=1e-21, c_step3=1e-21, c_slope=0.0)
    assert modelfit.start_kick(parameters, 0.6, 1.0) == pytest.approx(6.2061e-3, rel=1e-4)
    assert modelfit.start_kick(parameters, 0.6, 0.5) == pytest.approx(3.1030e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        modelfit.start_kick(parameters, 0.6, 0.0)


def test_model_card_lists_every_parameter():
    card = modelfit.model_card("fitted", {"l": 3.2e-9, "g3": 1.7e-4})
    assert card == ".model fitted mudqvco g3=0.00017 l=3.2e-09"


# Bench measurements

sys.path.insert(0, str(HERE.parent / "scripts"))
import model  # noqa: E402
import pnoise  # noqa: E402


STRING_LEVELS = {1: 0.06, 2: 0.31, 3: 0.56}
REST_LEVEL = 0.59
GATE_MOVES = {1: 0.004, 2: -0.002, 3: 0.011}


def write_transistor(folder, lead_deg=90.0, amplitude=0.5, level=0.63, frequency=8e9, drop_net=None):
    t = np.arange(0, model.RUN_STOP, 2e-12)
    phase = 2 * math.pi * frequency * t
    shift = {"ip": 0.0, "in": math.pi, "qp": -math.radians(lead_deg), "qn": math.pi - math.radians(lead_deg)}
    columns = {}
    for cell, angle in shift.items():
        # Gate and drain swing against each other across the winding
        columns[f"v(xdut.d_{cell})"] = level + 0.25 * amplitude * np.cos(phase + angle)
        columns[f"v(xdut.g_{cell})"] = level - 0.25 * amplitude * np.cos(phase + angle)
    for pair, angle in (("i0", 0.0), ("q0", -math.radians(lead_deg))):
        columns[f"v(out_{pair}_p)"] = 1.0 + 0.15 * np.cos(phase + angle)
        columns[f"v(out_{pair}_n)"] = 1.0 - 0.15 * np.cos(phase + angle)
    # Each level's gates settle above its string level by their own amount
    for level in modelfit.GATE_LEVELS:
        columns[f"v(xdut.vgb{level})"] = np.full_like(t, STRING_LEVELS[level])
        columns[f"v(replica_gate{level})"] = np.full_like(t, STRING_LEVELS[level] + GATE_MOVES[level])
    first = {f"v(xdut.{port})": np.full(3, REST_LEVEL + 0.001 * number) for number, port in enumerate(modelfit.PORTS)}
    first |= {f"v(xdut.vgb{level})": np.full(3, STRING_LEVELS[level]) for level in modelfit.GATE_LEVELS}
    first |= {"v(iref)": np.full(3, 0.75), "i(vsupply)": np.full(3, -13e-3)}
    for name, table, times in (("transistor.txt", columns, t), ("first.txt", first, t[:3])):
        table.pop(drop_net, None)
        names = list(table)
        rows = np.column_stack([times] + [table[name] for name in names])
        np.savetxt(folder / name, rows, header="time " + " ".join(names), comments="")


@pytest.mark.parametrize("lead", [90.0, 60.0, -90.0])
def test_transistor_figures_known_answer(lead, tmp_path):
    write_transistor(tmp_path, lead_deg=lead)
    result = model.transistor_figures(tmp_path)
    print({key: round(value, 5) for key, value in result.items() if key != "rest"})
    assert result["f"] == pytest.approx(8e9, rel=1e-4)
    assert result["lead"] == pytest.approx(lead, abs=0.2)
    assert result["amplitude"] == pytest.approx(0.5, rel=0.01)
    assert result["d_ip"] == pytest.approx(0.63, abs=1e-3)
    for level in modelfit.GATE_LEVELS:
        assert result[f"vgb{level}"] == pytest.approx(STRING_LEVELS[level] + GATE_MOVES[level], abs=1e-6)
        assert result[f"gate_offset{level}"] == pytest.approx(GATE_MOVES[level], abs=1e-6)
        assert result["rest"][f"vgb{level}"] == pytest.approx(STRING_LEVELS[level])
    for number, port in enumerate(modelfit.PORTS):
        assert result["rest"][port] == pytest.approx(REST_LEVEL + 0.001 * number)
    assert result["idd"] == pytest.approx(13e-3)


@pytest.mark.parametrize("net", ["v(xdut.g_qn)", "v(replica_gate2)", "v(xdut.vgb3)", "v(xdut.d_ip)"])
def test_transistor_figures_fail_on_missing_net(net, tmp_path):
    write_transistor(tmp_path, drop_net=net)
    with pytest.raises(MeasureError):
        model.transistor_figures(tmp_path)


# Decks

ENVIRONMENT = {"header": Path("/nonexistent/header.spice"), "netlist": Path("/nonexistent/netlist.spice")}


def control_lines(deck):
    return deck.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines()


def test_transistor_deck_presets_each_level_from_its_own_replica():
    lines = control_lines(model.transistor_deck(ENVIRONMENT, 0.6))
    for level in modelfit.GATE_LEVELS:
        start = f"meas tran level_start{level} find v(xdut.vgb{level}) at=0"
        window = f"meas tran gate_window{level} avg v(replica_gate{level}) from=6e-09 to=1e-08"
        preset = f"let preset{level} = 2 * level_start{level} - gate_window{level}"
        alter = f"alterparam vgb{level}_preset = $&preset{level}"
        assert all(line in lines for line in (start, window, preset, alter)), level
        assert lines.index(alter) < lines.index("reset")
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert not any("vgb_preset" in line or "replica_gate " in line for line in lines)


def test_fit_deck_holds_each_level_at_its_gates():
    bias = {port: 0.6 for port in modelfit.PORTS} | {"vgb1": 0.071, "vgb2": 0.312, "vgb3": 0.553}
    lines = control_lines(model.fit_deck(ENVIRONMENT, 4, 0.6, bias))
    assert "wrdata fit_4_0.txt " + " ".join(f"i(vdrive_{port})" for port in modelfit.PORTS) in lines
    held = [line for line in lines if line.startswith("alterparam vgb")]
    print(held)
    assert held == ["alterparam vgb1_preset = 0.071000", "alterparam vgb2_preset = 0.312000",
                    "alterparam vgb3_preset = 0.553000"]
    assert lines.index("alterparam preset_on = 1") < lines.index("reset") < lines.index("alter vdrive_g_ip acmag = 1")


def test_fit_deck_fails_without_a_level():
    bias = {port: 0.6 for port in modelfit.PORTS} | {"vgb1": 0.071, "vgb3": 0.553}
    with pytest.raises(KeyError):
        model.fit_deck(ENVIRONMENT, 4, 0.6, bias)


def write_buffer(folder, common=1.07, vdd=1.2, gain=0.7):
    op = np.array([[0.6, common + 0.01, common - 0.01, vdd], [0.6001, common + 0.01, common - 0.01, vdd]])
    np.savetxt(folder / "buffer_op.txt", op, header="v-sweep v(out_i0_p) v(out_i0_n) v(vdd)", comments="")
    names = "frequency " + " ".join(f"{name} {name}" for name in ("v(out_i0_p)", "v(out_i0_n)", "v(xdut.d_ip)", "v(xdut.d_in)"))
    rows = []
    for f in (7.6e9, 8e9, 8.4e9):
        values = [gain / 2, -0.1, -gain / 2, 0.1, 1.0, 0.0, 0.0, 0.0]
        rows.append([f] + values)
    np.savetxt(folder / "buffer_ac.txt", np.array(rows), header=names, comments="")


def test_buffer_figures_known_answer(tmp_path):
    write_buffer(tmp_path)
    result = model.buffer_figures(tmp_path)
    assert result["out_cm"] == pytest.approx(1.07)
    assert result["out_swing"] == pytest.approx(0.26)
    assert result["gain"] == pytest.approx(math.hypot(0.7, 0.2))


def test_buffer_figures_fail_above_vdd(tmp_path):
    write_buffer(tmp_path, common=1.25)
    with pytest.raises(MeasureError):
        model.buffer_figures(tmp_path)


def test_transistor_figures_unlocked_use_mean_rate(tmp_path):
    # Run I at 7.2 GHz with a slow phase pull against Q at 8 GHz, as a pair that fails to lock
    write_transistor(tmp_path)
    path = tmp_path / "transistor.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    t = data[:, 0]
    phase = 2 * math.pi * 7.2e9 * t + 1.6 * np.sin(2 * math.pi * 0.25e9 * t)
    data[:, names.index("v(out_i0_p)")] = 1.0 + 0.15 * np.cos(phase)
    data[:, names.index("v(out_i0_n)")] = 1.0 - 0.15 * np.cos(phase)
    np.savetxt(path, data, header=" ".join(names), comments="")
    result = model.transistor_figures(tmp_path)
    assert result["lead"] is None
    assert result["f"] == pytest.approx(7.2e9, rel=0.02)


def garble_loop(folder):
    # Run I's nets at 7.25 GHz with a second tone at 5.5 GHz, so that the loop has no regular cycles
    path = folder / "transistor.txt"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    t = data[:, 0]
    beat = np.cos(2 * math.pi * 7.25e9 * t) + 0.9 * np.cos(2 * math.pi * 5.5e9 * t + 1.0)
    for cell, sign in (("ip", 1), ("in", -1)):
        data[:, names.index(f"v(xdut.d_{cell})")] = 0.63 + sign * 0.125 * beat
        data[:, names.index(f"v(xdut.g_{cell})")] = 0.63 - sign * 0.125 * beat
    np.savetxt(path, data, header=" ".join(names), comments="")
    return 0.5 * math.hypot(1, 0.9)


def test_transistor_figures_unlocked_take_the_loop_rms(tmp_path):
    write_transistor(tmp_path)
    expected = garble_loop(tmp_path)
    path = tmp_path / "transistor.txt"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    phase = 2 * math.pi * 7.2e9 * data[:, 0] + 1.6 * np.sin(2 * math.pi * 0.25e9 * data[:, 0])
    data[:, names.index("v(out_i0_p)")] = 1.0 + 0.15 * np.cos(phase)
    data[:, names.index("v(out_i0_n)")] = 1.0 - 0.15 * np.cos(phase)
    np.savetxt(path, data, header=" ".join(names), comments="")
    result = model.transistor_figures(tmp_path)
    print(f"amplitude {result['amplitude']:.4f} V against {expected:.4f} V")
    assert result["lead"] is None
    assert result["amplitude"] == pytest.approx(expected, rel=0.01)


def test_transistor_figures_locked_fail_on_an_irregular_loop(tmp_path):
    write_transistor(tmp_path)
    garble_loop(tmp_path)
    with pytest.raises(MeasureError):
        model.transistor_figures(tmp_path)


def test_mean_rate_needs_cycles():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        model.mean_rate(t, np.cos(2 * math.pi * 2e9 * t), 0)
    assert model.mean_rate(t, np.cos(2 * math.pi * 8e9 * t), 0) == pytest.approx(8e9, rel=1e-3)


# Whole fit on a synthetic core

FIT_BIAS = {"vgb1": GATES[0], "vgb2": GATES[1], "vgb3": GATES[2], "amplitude": 1.0, "idd": 13e-3, "v_iref": 0.75}
TANK = {"l": 1e-9, "k": 0.6, "r": 6.7}


def write_fit_runs(folder, vdd, truth, rest_loss=-8e-3, skip=None):
    # Give the core's loop the three steps, so that each bridge is twice the loop less half a shunt
    levels = np.array(model.FIT_LEVELS) * vdd
    loop = truth["c_fixed"] + truth["c_slope"] * levels + modelfit.tuning_capacitance(truth, levels)
    for number, capacitance in enumerate(loop):
        if number != skip:
            write_ac(folder, synthetic_core(bridge=2 * capacitance - SHUNT / 2, loss=-4e-3), prefix=f"fit_{number}_")
    if skip != "rest":
        rest = synthetic_core(bridge=2 * loop[model.MIDDLE] - SHUNT / 2, loss=rest_loss)
        write_ac(folder, rest, prefix="fit_rest_")
    write_buffer(folder)


def test_fit_reads_the_steps_of_the_core(tmp_path):
    vdd = 1.2
    truth, _, _ = step_case()
    write_fit_runs(tmp_path, vdd, truth)
    parameters, frequency = model.fit(tmp_path, FIT_BIAS, TANK, vdd)
    for name in ("c_fixed", "c_slope", *(f"{kind}_step{k}" for k in modelfit.GATE_LEVELS for kind in "cvw")):
        assert parameters[name] == pytest.approx(truth[name], rel=1e-3, abs=1e-18), name

    # The loop conductance is a quarter of each net's, and the model takes the core's at rest
    assert parameters["g_low"] == pytest.approx(-2e-3, rel=1e-6)
    assert parameters["g_high"] == pytest.approx(-2e-3, rel=1e-6)
    assert parameters["swing_gate"] == pytest.approx(0.25 * model.TUNING_DIVIDER, rel=1e-6)
    _, net = modelfit.steady_frequency(parameters, 0.6, 1.0)
    print(f"{frequency / 1e9:.4f} GHz, net {net * 1e3:.3f} mS, g3 {parameters['g3'] * 1e3:.3f} mS/V2")
    assert parameters["g3"] == pytest.approx(-4 / 3 * net, rel=1e-9)
    assert 7e9 < frequency < 9e9


@pytest.mark.parametrize("rest_loss, shift", [(-8e-3, -1e-3), (-2e-3, 0.5e-3)])
def test_fit_moves_the_conductance_to_the_core_at_rest(rest_loss, shift, tmp_path):
    truth, _, _ = step_case()
    write_fit_runs(tmp_path, 1.2, truth, rest_loss=rest_loss)
    parameters, _ = model.fit(tmp_path, FIT_BIAS, TANK, 1.2)
    assert parameters["g_low"] == pytest.approx(-1e-3 + shift, rel=1e-6)


def test_fit_fails_without_gain_at_rest(tmp_path):
    # A core at rest that cannot beat the winding's loss leaves the cubic nothing to limit
    truth, _, _ = step_case()
    write_fit_runs(tmp_path, 1.2, truth, rest_loss=-1e-3)
    with pytest.raises(MeasureError):
        model.fit(tmp_path, FIT_BIAS, TANK, 1.2)


@pytest.mark.parametrize("skip", [len(model.FIT_LEVELS) - 1, "rest"])
def test_fit_fails_on_a_missing_run(skip, tmp_path):
    truth, _, _ = step_case()
    write_fit_runs(tmp_path, 1.2, truth, skip=skip)
    with pytest.raises(MeasureError):
        model.fit(tmp_path, FIT_BIAS, TANK, 1.2)


# Verilog-A model against the fit's own prediction

MODEL_CARD = {
    "c_fixed": 117e-15, "c_slope": 1.1e-15,
    "c_step1": 8e-15, "v_step1": 0.52, "w_step1": 0.05,
    "c_step2": 12e-15, "v_step2": 0.76, "w_step2": 0.08,
    "c_step3": 18e-15, "v_step3": 0.99, "w_step3": 0.12,
    "swing_gate": 0.2, "swing_drain": 0.23, "share_gate": 0.42,
    "g_low": -0.5e-3, "g_high": -0.6e-3, "gc_low": 0.4e-3, "gc_high": 0.05e-3,
    "cc_low": -6e-15, "cc_high": -4.8e-15, "l": 3.05e-9, "r": 12.8,
    "out_cm": 1.07, "out_gain": 0.38, "out_r": 10, "out_swing": 0.25, "idd": 12.9e-3, "r_iref": 7.5e3,
}


@pytest.mark.parametrize("vtune", [0.45, 0.6, 0.9, 1.1])
def test_verilog_model_runs_at_the_predicted_frequency(vtune, tmp_path):
    amplitude = 1.1
    parameters = dict(MODEL_CARD)
    predicted, conductance = modelfit.steady_frequency(parameters, vtune, amplitude)
    parameters["g3"] = modelfit.limiting(conductance, amplitude)
    pnoise.spice_init(tmp_path)
    osdi = model.compile_model(tmp_path)
    pnoise.simulate(tmp_path, "model", model.model_deck(osdi, modelfit.model_card("fitted", parameters), 1.2, vtune))
    result = model.model_figures(tmp_path / "model.txt")
    print(f"Vtune {vtune} V: model {result['f'] / 1e9:.4f} GHz, predicted {predicted / 1e9:.4f} GHz,"
          f" lead {result['lead']:.2f} deg")
    assert result["f"] == pytest.approx(predicted, rel=3e-3)
    assert result["lead"] == pytest.approx(90, abs=1)


def weak_card(vtune, amplitude):
    # Leave the forward rotation 0.01 mS of excess gain, too little to start from a small kick in 40 ns
    parameters = dict(MODEL_CARD)
    _, conductance = modelfit.steady_frequency(parameters, vtune, amplitude)
    for name in ("g_low", "g_high"):
        parameters[name] += -0.01e-3 - conductance
    predicted, conductance = modelfit.steady_frequency(parameters, vtune, amplitude)
    parameters["g3"] = modelfit.limiting(conductance, amplitude)
    return parameters, predicted


@pytest.mark.parametrize("started", [False, True])
def test_verilog_model_needs_the_start_kick_when_weak(started, tmp_path):
    vtune, amplitude = 0.6, 1.1
    parameters, predicted = weak_card(vtune, amplitude)
    card = modelfit.model_card("fitted", parameters)
    if started:
        kick = modelfit.start_kick(parameters, vtune, amplitude)
        card += f" kick={kick:.6g} kick_q={kick:.6g} kick_q_delay={0.25 / predicted:.6g}"
    pnoise.spice_init(tmp_path)
    osdi = model.compile_model(tmp_path)
    pnoise.simulate(tmp_path, "model", model.model_deck(osdi, card, 1.2, vtune))
    if not started:
        with pytest.raises(MeasureError):
            model.check_settled(tmp_path / "model.txt")
        return
    model.check_settled(tmp_path / "model.txt")
    result = model.model_figures(tmp_path / "model.txt")
    print(f"started model {result['f'] / 1e9:.4f} GHz, predicted {predicted / 1e9:.4f} GHz")
    assert result["f"] == pytest.approx(predicted, rel=3e-3)


def write_model(folder, growth=0.0, chirp=0.0):
    t = np.arange(0, model.MODEL_STOP, 2e-12)
    phase = 2 * math.pi * 8e9 * (t + 0.5 * chirp * t ** 2)
    swing = 0.2 * (1 + growth * t / model.MODEL_STOP)
    columns = {"v(out_i0_p)": 1.0 + swing * np.cos(phase), "v(out_i0_n)": 1.0 - swing * np.cos(phase),
               "v(out_q0_p)": 1.0 + swing * np.sin(phase), "v(out_q0_n)": 1.0 - swing * np.sin(phase)}
    rows = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "model.txt", rows, header="time " + " ".join(columns), comments="")


def test_check_settled_passes_a_steady_model(tmp_path):
    write_model(tmp_path)
    model.check_settled(tmp_path / "model.txt")


@pytest.mark.parametrize("growth, chirp", [(0.1, 0.0), (-0.1, 0.0), (0.0, 1e6), (0.0, -1e6)])
def test_check_settled_fails_while_the_model_moves(growth, chirp, tmp_path):
    # 10 % of swing over the run, or 0.4 % of frequency every 4 ns, either way
    write_model(tmp_path, growth, chirp)
    with pytest.raises(MeasureError):
        model.check_settled(tmp_path / "model.txt")


def test_check_settled_fails_without_oscillation(tmp_path):
    write_model(tmp_path)
    path = tmp_path / "model.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 1:] = 1.0
    np.savetxt(path, data, header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(MeasureError):
        model.check_settled(path)
