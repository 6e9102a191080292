"""Every bench copy of a core device must match the core's own instance."""
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = "design/qvco_core.spice"
POWERUP = "benches/powerup.sp"
CV = "benches/cv.sp"
REPLICA = "benches/gate_replica.spice"
BENCHES = (POWERUP, CV, REPLICA)
TOP = ""

# Whole copies: bench scope, core scope, core nets that the copy renames, and core
# models that the copy renames. The power-up bench holds the core at DC, where each
# winding joins a cell's gate to its drain, so the g_ nets become the d_ nets.
WHOLE = [
    (POWERUP, "cell_copy", "qvco_cell", {}, {}),
    (POWERUP, "link_copy", "qvco_link", {}, {}),
    (POWERUP, TOP, "qvco_core",
     {"vss": "0", "g_ip": "d_ip", "g_in": "d_in", "g_qp": "d_qp", "g_qn": "d_qn"},
     {"qvco_cell": "cell_copy", "qvco_link": "link_copy"}),
]

# Single devices: bench, bench scope, bench instance, core scope, core instance
SINGLE = [(CV, TOP, "xcap", "qvco_cell", "xvg1")]
for level in (1, 2, 3):
    SINGLE += [
        (REPLICA, TOP, f"xreplica_coupling_g{level}", "qvco_cell", f"xcg{level}"),
        (REPLICA, TOP, f"xreplica_resistor_g{level}", "qvco_cell", f"xrg{level}"),
        (REPLICA, TOP, f"xreplica_capacitor_g{level}", "qvco_cell", f"xvg{level}"),
        (REPLICA, TOP, f"xreplica_coupling_d{level}", "qvco_cell", f"xcd{level}"),
        (REPLICA, TOP, f"xreplica_resistor_d{level}", "qvco_cell", f"xrd{level}"),
        (REPLICA, TOP, f"xreplica_capacitor_d{level}", "qvco_cell", f"xvd{level}"),
    ]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        return text
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def same_value(first, second):
    first, second = number(first), number(second)
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9)
    return first == second


def parse(text, source):
    """Subcircuit instances by scope (TOP for the deck itself) and instance name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    scopes, scope, control = {TOP: {}}, TOP, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if scope != TOP or len(words) < 2:
                raise NetlistError(f"{source}: bad subcircuit line '{line}'")
            scope = words[1]
            if scope in scopes:
                raise NetlistError(f"{source}: subcircuit {scope} defined twice")
            scopes[scope] = {}
        elif keyword == ".ends":
            if scope == TOP:
                raise NetlistError(f"{source}: .ends outside a subcircuit")
            scope = TOP
        elif keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            params = {}
            for word in words[len(plain):]:
                key, equals, value = word.partition("=")
                if not (key and value) or "=" in value:
                    raise NetlistError(f"{source}: garbled parameter '{word}' in '{line}'")
                params[key.lower()] = value
            if len(plain) < 3 or len(plain) + len(params) != len(words):
                raise NetlistError(f"{source}: garbled instance '{line}'")
            name = plain[0].lower()
            if name in scopes[scope]:
                raise NetlistError(f"{source}: {name} appears twice in {scope or 'the top level'}")
            scopes[scope][name] = {"nodes": plain[1:-1], "model": plain[-1], "params": params}
    if scope != TOP:
        raise NetlistError(f"{source}: subcircuit {scope} has no .ends")
    return scopes


def read(texts, path):
    if path not in texts:
        raise NetlistError(f"{path}: no text")
    return parse(texts[path], path)


def compare(label, copy, original, core_label, nets=None, models=None):
    """Differences between one copy and the core instance that it copies."""
    found = []
    model = (models or {}).get(original["model"], original["model"])
    if copy["model"] != model:
        found.append(f"{label}: model {copy['model']} against {model} in {core_label}")
    for key in sorted(set(copy["params"]) | set(original["params"])):
        mine, theirs = copy["params"].get(key), original["params"].get(key)
        if mine is None or theirs is None or not same_value(mine, theirs):
            found.append(f"{label}: {key}={mine} against {key}={theirs} in {core_label}")
    if nets is not None:
        expected = [nets.get(node, node) for node in original["nodes"]]
        if copy["nodes"] != expected:
            found.append(f"{label}: nodes {' '.join(copy['nodes'])} against {' '.join(expected)} from {core_label}")
    return found


def differences(texts):
    """Every difference between the benches' copies and the core, as readable lines."""
    core = read(texts, CORE)
    benches = {path: read(texts, path) for path in BENCHES}
    found, listed = [], set()

    # check whole copies in both directions
    for path, scope, core_scope, nets, models in WHOLE:
        originals = core.get(core_scope)
        copies = benches[path].get(scope)
        if originals is None:
            raise NetlistError(f"{CORE}: no subcircuit {core_scope}")
        if copies is None:
            raise NetlistError(f"{path}: no scope {scope}")
        copied_models = {models.get(item["model"], item["model"]) for item in originals.values()}
        for name, original in originals.items():
            label = f"{path} {scope or 'top'}.{name}"
            if name not in copies:
                found.append(f"{label}: missing, {core_scope}.{name} has no copy")
                continue
            listed.add((path, scope, name))
            found += compare(label, copies[name], original, f"{core_scope}.{name}", nets, models)
        for name, item in copies.items():
            if item["model"] in copied_models and name not in originals:
                found.append(f"{path} {scope or 'top'}.{name}: {core_scope} has no {name}")
                listed.add((path, scope, name))

    # check single copies from the copy side
    for path, scope, name, core_scope, core_name in SINGLE:
        label = f"{path} {scope or 'top'}.{name}"
        copy = benches[path].get(scope, {}).get(name)
        original = core.get(core_scope, {}).get(core_name)
        if copy is None:
            found.append(f"{label}: missing")
            continue
        listed.add((path, scope, name))
        if original is None:
            found.append(f"{label}: {core_scope}.{core_name} is not in the core")
            continue
        found += compare(label, copy, original, f"{core_scope}.{core_name}")

    # find kit devices that no list names
    kit = {item["model"] for scope in core.values() for item in scope.values()} - set(core)
    for path, scopes in benches.items():
        for scope, items in scopes.items():
            for name, item in items.items():
                if item["model"] in kit and (path, scope, name) not in listed:
                    found.append(f"{path} {scope or 'top'}.{name}: {item['model']} copy that no test checks")
    return found


def project_texts():
    return {path: (ROOT / path).read_text() for path in (CORE, *BENCHES)}


def edited(texts, path, pattern, replacement):
    """Texts with one substitution in one file, which must match exactly once."""
    text = texts[path]
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern} matched {count} times in {path}"
    return {**texts, path: changed}


def dropped(texts, path, pattern):
    return edited(texts, path, pattern + r".*\n", "")


# Project files

def test_bench_copies_match_the_core():
    found = differences(project_texts())
    print(f"checked {len(SINGLE)} single copies and {len(WHOLE)} whole copies against {CORE}")
    assert found == []


def test_every_core_device_is_copied_in_the_powerup_bench():
    texts = project_texts()
    core = parse(texts[CORE], CORE)
    bench = parse(texts[POWERUP], POWERUP)
    print(f"qvco_cell holds {len(core['qvco_cell'])} devices and qvco_link {len(core['qvco_link'])}")
    assert core["qvco_cell"] and core["qvco_link"]
    assert set(bench["cell_copy"]) == set(core["qvco_cell"])
    assert set(bench["link_copy"]) == set(core["qvco_link"])


# Planted changes in a copy

@pytest.mark.parametrize("path, pattern, label", [
    (POWERUP, r"^(xvd2 tune drain_var2 tune vdd sg13_lv_pmos) w=\S+", f"{POWERUP} cell_copy.xvd2: w=18u"),
    (POWERUP, r"^(xca middle drain_side middle vdd sg13_lv_pmos) w=\S+", f"{POWERUP} link_copy.xca: w=18u"),
    (CV, r"^(xcap .*?) w=\S+", f"{CV} top.xcap: w=18u"),
    (REPLICA, r"^(xreplica_capacitor_d3 .*?) w=\S+", f"{REPLICA} top.xreplica_capacitor_d3: w=18u"),
])
def test_changed_width_in_a_copy_fails(path, pattern, label):
    found = differences(edited(project_texts(), path, pattern, r"\1 w=18u"))
    print("\n".join(found))
    assert len(found) == 1 and found[0].startswith(label)


def test_changed_length_and_model_in_a_copy_fail():
    texts = project_texts()
    longer = edited(texts, POWERUP, r"^(xmn13 drain tail_gate vss vss sg13_lv_nmos w=\S+) l=\S+", r"\1 l=0.26u")
    assert [line.split(":")[0] for line in differences(longer)] == [f"{POWERUP} cell_copy.xmn13"]
    other = edited(texts, REPLICA, r"^(xreplica_resistor_g1 \S+ \S+ \S+) rhigh", r"\1 rppd")
    assert differences(other) == [f"{REPLICA} top.xreplica_resistor_g1: model rppd against rhigh in qvco_cell.xrg1"]


def test_extra_parameter_in_a_copy_fails():
    texts = project_texts()
    found = differences(edited(texts, CV, r"^(xcap .*? ng=\S+)", r"\1 m=2"))
    assert found == [f"{CV} top.xcap: m=2 against m=None in qvco_cell.xvg1"]


def test_tank_load_on_vss_fails():
    # the fault that this bench once had: a coupling capacitor's tank side on vss
    found = differences(edited(project_texts(), POWERUP, r"^xcg2 gate gate_var2", "xcg2 vss gate_var2"))
    assert found == [f"{POWERUP} cell_copy.xcg2: nodes vss gate_var2 against gate gate_var2 from qvco_cell.xcg2"]


def test_link_in_the_wrong_ring_place_fails():
    found = differences(edited(project_texts(), POWERUP, r"^xlink1 vdd 0 d_ip d_qn m1", "xlink1 vdd 0 d_ip d_qp m1"))
    assert len(found) == 1 and found[0].startswith(f"{POWERUP} top.xlink1: nodes")


@pytest.mark.parametrize("path, pattern, label", [
    (POWERUP, r"^xmp8 drain gate vdd vdd", f"{POWERUP} cell_copy.xmp8: missing"),
    (POWERUP, r"^xrloss drain drain_side", f"{POWERUP} link_copy.xrloss: missing"),
    (POWERUP, r"^xcell_qn vdd", f"{POWERUP} top.xcell_qn: missing"),
    (CV, r"^xcap ", f"{CV} top.xcap: missing"),
    (REPLICA, r"^xreplica_resistor_g2 ", f"{REPLICA} top.xreplica_resistor_g2: missing"),
])
def test_missing_copy_fails(path, pattern, label):
    found = differences(dropped(project_texts(), path, pattern))
    print("\n".join(found))
    assert len(found) == 1 and found[0].startswith(label)


def test_unlisted_copy_fails():
    texts = project_texts()
    extra = {**texts, CV: texts[CV].replace("\n.control", "\nxspare tune gate tune well sg13_lv_pmos w=1u l=1u\n.control", 1)}
    assert differences(extra) == [f"{CV} top.xspare: sg13_lv_pmos copy that no test checks"]


# Planted changes in the core

def test_changed_width_in_the_core_fails_every_copy():
    found = differences(edited(project_texts(), CORE, r"^(xvg1 tune gate_var1 tune vdd sg13_lv_pmos) w=\S+", r"\1 w=18u"))
    print("\n".join(found))
    assert sorted(line.split(":")[0] for line in found) == sorted(
        [f"{POWERUP} cell_copy.xvg1", f"{CV} top.xcap", f"{REPLICA} top.xreplica_capacitor_g1"])


def test_changed_link_in_the_core_fails():
    found = differences(edited(project_texts(), CORE, r"^(xcb middle gate middle vdd sg13_lv_pmos) w=\S+", r"\1 w=28u"))
    assert [line.split(":")[0] for line in found] == [f"{POWERUP} link_copy.xcb"]


def test_device_added_to_the_core_fails():
    texts = project_texts()
    added = {**texts, CORE: re.sub(r"^(xmp8 .*)$", r"\1\nxmp9 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8",
                                   texts[CORE], count=1, flags=re.MULTILINE)}
    assert differences(added) == [f"{POWERUP} cell_copy.xmp9: missing, qvco_cell.xmp9 has no copy"]


def test_device_removed_from_the_core_fails():
    found = differences(dropped(project_texts(), CORE, r"^xrg3 vgb3 gate_var3"))
    print("\n".join(found))
    assert sorted(found) == sorted([f"{POWERUP} cell_copy.xrg3: qvco_cell has no xrg3",
                                    f"{REPLICA} top.xreplica_resistor_g3: qvco_cell.xrg3 is not in the core"])


# Missing and garbled input

def test_missing_core_fails():
    texts = project_texts()
    del texts[CORE]
    with pytest.raises(NetlistError, match="no text"):
        differences(texts)


def test_core_without_its_cell_fails():
    texts = project_texts()
    renamed = {**texts, CORE: texts[CORE].replace(".subckt qvco_cell ", ".subckt other_cell ")}
    with pytest.raises(NetlistError, match="no subcircuit qvco_cell"):
        differences(renamed)


def test_garbled_instance_fails():
    texts = project_texts()
    with pytest.raises(NetlistError, match="garbled"):
        differences(edited(texts, CV, r"^(xcap .*?) w=\S+", r"\1 w="))


def test_duplicate_instance_fails():
    texts = project_texts()
    with pytest.raises(NetlistError, match="twice"):
        differences(edited(texts, POWERUP, r"^(xmp8 .*)$", r"\1\n\1"))


def test_unclosed_subcircuit_fails():
    texts = project_texts()
    with pytest.raises(NetlistError, match="no .ends"):
        differences(edited(texts, POWERUP, r"^\.ends link_copy$", ""))


# Value reading

def test_spice_numbers():
    assert number("39.6u") == pytest.approx(39.6e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("0.13U") == pytest.approx(0.13e-6)
    assert same_value("39.6u", "39.60u") and not same_value("39.6u", "36u")
    assert not same_value("{w}", "39.6u")
