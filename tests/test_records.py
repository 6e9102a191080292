# Model record tests

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import plots  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases" / "records"


# Fitted model cards

STEPS = ("c_step1=1.2e-14 v_step1=0.52 w_step1=0.07 c_step2=1.1e-14 v_step2=0.76 w_step2=0.07"
         " c_step3=1.6e-14 v_step3=0.99 w_step3=0.1")
CARD = f".model fitted mudqvco l=3.2e-09 g3=0.00017 {STEPS}"


def write_fit(folder, card=CARD, vdd="1.08"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card + "\n")
    (folder / "header.spice").write_text(f"* ss_hot\n.temp 85\n.param vdd={vdd}\n")


def test_fitted_reads_card_and_supply(tmp_path):
    write_fit(tmp_path)
    card, vdd = records.fitted(tmp_path)
    assert card.startswith(".model fitted mudqvco ")
    assert vdd == pytest.approx(1.08)


@pytest.mark.parametrize("broken", ["no_card", "other_model", "no_vdd"])
def test_fitted_fails_on_broken_run(broken, tmp_path):
    write_fit(tmp_path, card=f".model fitted bsim4 l=1 {STEPS}" if broken == "other_model" else CARD)
    if broken == "no_card":
        (tmp_path / "model_card.spice").unlink()
    if broken == "no_vdd":
        (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(records.RecordError):
        records.fitted(tmp_path)


@pytest.mark.parametrize("card", [
    ".model fitted mudqvco l=3.2e-09 c_step=2.9e-14 v_step=0.63 w_step=0.0875",
    CARD.replace(" w_step3=0.1", ""),
    CARD.replace("c_step2=", "c_stepx="),
])
def test_fitted_fails_on_a_card_without_the_three_steps(card, tmp_path):
    write_fit(tmp_path, card=card)
    with pytest.raises(records.RecordError, match="rerun the model bench"):
        records.fitted(tmp_path)


def test_with_parameters_appends_overrides():
    card = records.with_parameters(".model fitted mudqvco l=3.2e-09", mismatch_c=-0.05)
    assert card.endswith(" mismatch_c=-0.05")


# Slope of the quadrature error

def test_slope_known_answer():
    assert records.slope([-5, 0, 5], [-20, 0, 20]) == pytest.approx(4.0)
    assert records.slope([5, 0, -5], [20, 0, -20]) == pytest.approx(4.0)
    assert records.slope([-5, 0, 5], [20, 0, -20]) == pytest.approx(-4.0)


@pytest.mark.parametrize("percent, errors", [([1], [1]), ([1, 1], [0, 2]), ([1, 2], [1])])
def test_slope_fails_without_two_points(percent, errors):
    with pytest.raises(records.RecordError):
        records.slope(percent, errors)


# Leads of the transistor sequence runs

def write_sequence(run, corner, leads):
    for step, lead in enumerate(leads):
        folder = run / "sequence" / f"{corner}_kick_1_vtune_step_{step}"
        folder.mkdir(parents=True)
        if lead is not None:
            (folder / "post.log").write_text(f"measuring from 10.0 ns\nlead_deg = {lead}\nlead_deg = 89.0\n")


def test_transistor_sequence_reads_first_pair(tmp_path):
    write_sequence(tmp_path, "tt", [89.5, 89.4, 89.3, 89.2, 89.1])
    assert records.transistor_sequence(tmp_path, "tt") == {0: 89.5, 1: 89.4, 2: 89.3, 3: 89.2, 4: 89.1}


def test_transistor_sequence_fails_on_missing_step(tmp_path):
    write_sequence(tmp_path, "tt", [89.5, 89.4, None, 89.2, 89.1])
    with pytest.raises(records.RecordError):
        records.transistor_sequence(tmp_path, "tt")


# Record plots

def test_record_rows_reads_numbers():
    rows = plots.record_rows(CASES / "mismatch_transistors.csv", ("l_percent", "quad_error_deg"))
    assert [row["l_percent"] for row in rows] == [-5.0, 5.0]


@pytest.mark.parametrize("text", ["l_percent,quad_error_deg\n-5,x\n", "l_percent\n-5\n", "l_percent,quad_error_deg\n",
                                  "l_percent,quad_error_deg\n-5,nan\n"])
def test_record_rows_fails_on_garbled_file(text, tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.record_rows(path, ("l_percent", "quad_error_deg"))


def plot(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPTS / "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("command, sources", [
    ("sequence", ("sequence_model.csv", "sequence_comparison.csv")),
    ("quadrature", ("mismatch_model.csv", "mismatch_transistors.csv")),
])
def test_record_plot_from_case(command, sources, tmp_path):
    output = tmp_path / f"{command}.png"
    done = plot(command, *(CASES / source for source in sources), output)
    assert done.returncode == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100e3


def test_record_plot_fails_without_a_corner(tmp_path):
    model = tmp_path / "sequence_model.csv"
    lines = (CASES / "sequence_model.csv").read_text().splitlines()
    model.write_text("\n".join(line for line in lines if not line.startswith("ff_cold")) + "\n")
    output = tmp_path / "sequence.png"
    done = plot("sequence", model, CASES / "sequence_comparison.csv", output)
    assert done.returncode != 0
    assert not output.exists()
