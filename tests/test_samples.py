# Mismatch sample record tests

import csv
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import samples  # noqa: E402
from samples import SampleError  # noqa: E402


def test_known_samples(tmp_path):
    corner, growth, leads = samples.read_samples([CASES / "samples_values.csv"])
    assert corner == "ff_cold"
    assert growth == {1: pytest.approx(-0.2735), 2: pytest.approx(0.1373)}
    assert sorted(leads[2]) == pytest.approx([87.53, 88.10])

    # Each sample's least and largest lead, whichever pair comes first
    output = tmp_path / "record.csv"
    samples.write_record(output, corner, growth, leads, ["values.csv"])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# written by scripts/samples.py")
    rows = list(csv.DictReader(lines[1:]))
    assert [row["sample"] for row in rows] == ["1", "2"]
    assert float(rows[0]["lead_min_deg"]) == pytest.approx(89.69)
    assert float(rows[0]["lead_max_deg"]) == pytest.approx(90.79)
    assert float(rows[1]["lead_min_deg"]) == pytest.approx(87.53)
    assert float(rows[1]["reverse_growth_per_ns"]) == pytest.approx(0.1373)


def test_rejects_missing_sample_garbled_value_and_file(tmp_path):
    with pytest.raises(SampleError, match="samples differ"):
        samples.read_samples([CASES / "samples_missing.csv"])
    with pytest.raises(SampleError, match="no number"):
        samples.read_samples([CASES / "samples_garbled.csv"])
    with pytest.raises(SampleError, match="no such file"):
        samples.read_samples([tmp_path / "absent.csv"])
    (tmp_path / "empty.csv").write_text("row,where\n")
    with pytest.raises(SampleError):
        samples.read_samples([tmp_path / "empty.csv"])


def test_command_exits_nonzero_on_bad_input(tmp_path):
    done = subprocess.run([sys.executable, str(HERE.parent / "scripts/samples.py"), str(tmp_path / "out.csv"),
                           str(CASES / "samples_missing.csv")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "samples differ" in done.stderr
    assert not (tmp_path / "out.csv").exists()
