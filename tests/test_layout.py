# Winding loop tests

import os
import re
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
ROOT = HERE.parent
I_LOOPS = ["d_ip", "d_in"]
Q_LOOPS = ["d_qp", "d_qn"]
LOOP = re.compile(r"^loop (d_[iq][pn]): (\d+(?:\.\d+)?) um$")


class LoopError(Exception):
    pass


def apart_pct(a, b):
    return abs(a - b) / ((a + b) / 2) * 100.0


def compare_loops(text, limit_pct=1.0):
    """Read the layout script's loop lines and hold I against Q.

    The means of the two rows must agree within limit_pct, and so must every
    I loop against every Q loop.
    """
    lengths = {}
    for line in text.splitlines():
        if not line.startswith("loop"):
            continue
        found = LOOP.match(line.strip())
        if not found or found.group(1) not in I_LOOPS + Q_LOOPS:
            raise LoopError("unreadable loop line: %r" % line)
        name, value = found.group(1), float(found.group(2))
        if name in lengths:
            raise LoopError("loop %s printed twice" % name)
        if value <= 0.0:
            raise LoopError("loop %s has no length" % name)
        lengths[name] = value
    missing = [name for name in I_LOOPS + Q_LOOPS if name not in lengths]
    if missing:
        raise LoopError("no loop line for " + ", ".join(missing))

    i_mean = sum(lengths[name] for name in I_LOOPS) / len(I_LOOPS)
    q_mean = sum(lengths[name] for name in Q_LOOPS) / len(Q_LOOPS)
    if apart_pct(i_mean, q_mean) > limit_pct:
        raise LoopError("I loops %.1f um against Q loops %.1f um" % (i_mean, q_mean))
    for i_name in I_LOOPS:
        for q_name in Q_LOOPS:
            if apart_pct(lengths[i_name], lengths[q_name]) > limit_pct:
                raise LoopError("loop %s %.1f um against %s %.1f um" % (
                    i_name, lengths[i_name], q_name, lengths[q_name]))
    return lengths


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    lengths = compare_loops(case("layout_loops_known.txt"))
    assert lengths == {"d_ip": 53.4, "d_in": 53.4, "d_qp": 53.4, "d_qn": 53.4}


@pytest.mark.parametrize("name", ["layout_loops_i_longer.txt", "layout_loops_q_longer.txt"])
def test_two_percent_apart_fails_either_way(name):
    with pytest.raises(LoopError, match="I loops"):
        compare_loops(case(name))


def test_pair_apart_fails_with_equal_means():
    with pytest.raises(LoopError, match="loop d_i"):
        compare_loops(case("layout_loops_pair_apart.txt"))


def test_missing_line_fails():
    with pytest.raises(LoopError, match="d_qp"):
        compare_loops(case("layout_loops_missing.txt"))


def test_garbled_line_fails():
    with pytest.raises(LoopError, match="unreadable"):
        compare_loops(case("layout_loops_garbled.txt"))


def test_drawn_loops_match(tmp_path):
    # Draw into a scratch file, so that the build's own layout is left alone
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout"))
    gds = tmp_path / "qvco_core.gds"
    print("drawing the core into", gds)
    run = subprocess.run(["klayout", "-zz", "-rd", "out=%s" % gds, "-r", "layout/qvco_core.py"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert gds.is_file() and gds.stat().st_size > 0
    lengths = compare_loops(run.stdout)
    print("loops", lengths)
