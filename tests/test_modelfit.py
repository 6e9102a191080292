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


def synthetic_core(bridge=BRIDGE, shunt=SHUNT, link=0.0, gm=0.0):
    """Admittance of a core made of one capacitor across each winding and one to ground on every net.

    With a link, each drain feeds the next gate of the ring through a conductance, and
    with gm each gate drives its own drain.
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
            y[modelfit.INDEX[f"{side}_{cell}"], modelfit.INDEX[f"{side}_{cell}"]] += 1j * OMEGA * shunt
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


# Tuning step

def step_case(**overrides):
    parameters = {"c_fixed": 110e-15, "c_slope": 1e-15, "c_step": 28e-15, "v_step": 0.62, "w_step": 0.08}
    parameters.update(overrides)
    levels = np.array([-0.4, -0.1, 0.2, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.85, 1.0, 1.3, 1.7])
    values = (parameters["c_fixed"] + parameters["c_slope"] * levels
              + parameters["c_step"] * modelfit.filled(levels, parameters["v_step"], parameters["w_step"]))
    return parameters, levels, values


@pytest.mark.parametrize("centre", [0.45, 0.62, 0.8])
def test_step_fit_known_answer(centre):
    truth, levels, values = step_case(v_step=centre)
    fitted, error = modelfit.fit_step(levels, values)
    print(f"step at {fitted['v_step']:.4f} V, width {fitted['w_step']:.4f} V, error {error:.2e}")
    assert fitted["v_step"] == pytest.approx(centre, abs=0.003)
    assert fitted["w_step"] == pytest.approx(0.08, abs=0.003)
    assert fitted["c_step"] == pytest.approx(28e-15, rel=0.02)
    assert error < 1e-3


def test_step_fit_fails_on_falling_capacitance():
    _, levels, values = step_case()
    with pytest.raises(MeasureError):
        modelfit.fit_step(levels, values[::-1])


@pytest.mark.parametrize("cut", ["short", "unsorted", "negative"])
def test_step_fit_fails_on_bad_input(cut):
    _, levels, values = step_case()
    if cut == "short":
        levels, values = levels[:4], values[:4]
    elif cut == "unsorted":
        levels = levels[::-1]
    else:
        values = -values
    with pytest.raises(MeasureError):
        modelfit.fit_step(levels, values)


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
    small = parameters["c_fixed"] + parameters["c_slope"] * 0.3 + parameters["c_step"] * modelfit.filled(0.3, 0.62, 0.08)
    assert modelfit.describing_capacitance(parameters, 0.3, 1e-6) == pytest.approx(small, rel=1e-9)


def test_describing_capacitance_at_step_centre_is_half():
    # The halves swing either way, so the step averages to half at its centre
    parameters = tank_case()
    for amplitude in (0.1, 1.0, 3.0):
        value = modelfit.describing_capacitance(parameters, 0.62, amplitude)
        assert value == pytest.approx(110e-15 + 0.62e-15 + 14e-15, rel=1e-6)


def test_describing_capacitance_moves_towards_the_step():
    # Below the step a swing reaches into it, above the step a swing reaches out of it
    parameters = tank_case()
    assert modelfit.describing_capacitance(parameters, 0.3, 2.0) > modelfit.describing_capacitance(parameters, 0.3, 0.0)
    assert modelfit.describing_capacitance(parameters, 1.0, 2.0) < modelfit.describing_capacitance(parameters, 1.0, 0.0)


def test_steady_frequency_of_a_plain_tank():
    parameters = tank_case(c_step=0.0, c_slope=0.0)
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


def test_model_card_lists_every_parameter():
    card = modelfit.model_card("fitted", {"l": 3.2e-9, "g3": 1.7e-4})
    assert card == ".model fitted mudqvco g3=0.00017 l=3.2e-09"


# Bench measurements

sys.path.insert(0, str(HERE.parent / "scripts"))
import model  # noqa: E402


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
    columns["v(xdut.vgb)"] = np.full_like(t, 0.175)
    columns["v(replica_gate)"] = np.full_like(t, 0.18)
    if drop_net:
        del columns[drop_net]
    names = list(columns)
    rows = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(folder / "transistor.txt", rows, header="time " + " ".join(names), comments="")
    first = np.column_stack([t[:3], np.full(3, 0.17), np.full(3, 0.75), np.full(3, -13e-3)])
    np.savetxt(folder / "first.txt", first, header="time v(xdut.vgb) v(iref) i(vsupply)", comments="")


@pytest.mark.parametrize("lead", [90.0, 60.0, -90.0])
def test_transistor_figures_known_answer(lead, tmp_path):
    write_transistor(tmp_path, lead_deg=lead)
    result = model.transistor_figures(tmp_path)
    print({key: round(value, 5) for key, value in result.items()})
    assert result["f"] == pytest.approx(8e9, rel=1e-4)
    assert result["lead"] == pytest.approx(lead, abs=0.2)
    assert result["amplitude"] == pytest.approx(0.5, rel=0.01)
    assert result["d_ip"] == pytest.approx(0.63, abs=1e-3)
    assert result["gate_offset"] == pytest.approx(0.01, abs=1e-6)
    assert result["idd"] == pytest.approx(13e-3)


def test_transistor_figures_fail_on_missing_net(tmp_path):
    write_transistor(tmp_path, drop_net="v(xdut.g_qn)")
    with pytest.raises(MeasureError):
        model.transistor_figures(tmp_path)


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


def test_mean_rate_needs_cycles():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        model.mean_rate(t, np.cos(2 * math.pi * 2e9 * t), 0)
    assert model.mean_rate(t, np.cos(2 * math.pi * 8e9 * t), 0) == pytest.approx(8e9, rel=1e-3)
