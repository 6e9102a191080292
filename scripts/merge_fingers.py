# Merged netlist of the drawn core
import argparse
import collections
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
AREA_FLOOR = 1e-18
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, where):
    found = NUMBER.match(text.lower())
    if not found:
        raise MergeError("%s: not a number: %r" % (where, text))
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MergeError("missing netlist: %s" % path)
    joined = []
    with open(path) as deck:
        for count, raw in enumerate(deck, 1):
            text = raw.split(";")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not joined:
                    raise MergeError("%s:%d: continuation with no line above" % (path, count))
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
            else:
                joined.append((count, text))
    return joined


def split_card(text, where):
    """Nodes, model and parameters of an X card."""
    fields = text.split()
    params = {}
    while fields and "=" in fields[-1]:
        name, _, value = fields.pop().partition("=")
        if not name or not value:
            raise MergeError("%s: garbled parameter in %r" % (where, text))
        params[name.lower()] = value
    if len(fields) < 3 or any("=" in field for field in fields):
        raise MergeError("%s: garbled instance %r" % (where, text))
    return fields[0], fields[1:-1], fields[-1], params


# Schematic instances

Instance = collections.namedtuple("Instance", "name drain gate source bulk model finger_w l ng")


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for count, text in logical_lines(path):
        where = "%s:%d" % (path, count)
        word = text.split()[0].lower()
        if word == ".subckt":
            fields = text.split()
            current = fields[1]
            subcircuits[current] = (fields[2:], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append((where, text))
    return subcircuits


def flatten(path, top):
    """Every kit device of a hand-written hierarchy, named and wired as Magic names them."""
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise MergeError("%s has no subcircuit %s" % (path, top))
    devices = []

    def expand(cell, nets, prefix):
        ports, body = subcircuits[cell]

        def net(name):
            if name in nets:
                return nets[name]
            return prefix + name if prefix else name

        for where, text in body:
            if not text[0].lower() == "x":
                raise MergeError("%s: only subcircuit and kit instances are read: %r" % (where, text))
            name, nodes, model, params = split_card(text, where)
            if model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(nodes):
                    raise MergeError("%s: %s takes %d nets" % (where, model, len(child_ports)))
                child_nets = {port: net(node) for port, node in zip(child_ports, nodes)}
                expand(model, child_nets, prefix + name.lower() + "_")
            else:
                devices.append((prefix + name.lower(), [net(node) for node in nodes], model, params, where))

    expand(top, {port: port for port in subcircuits[top][0]}, "")
    return devices


def schematic_instances(path, top):
    instances = []
    for name, nodes, model, params, where in flatten(path, top):
        if model not in MOS_MODELS:
            continue
        if len(nodes) != 4:
            raise MergeError("%s: a MOS instance has four nets" % where)
        ng = int(round(number(params.get("ng", "1"), where)))
        width = number(params["w"], where)
        length = number(params["l"], where)
        instances.append(Instance(name, nodes[0], nodes[1], nodes[2], nodes[3], model,
                                  width / ng, length, ng))
    if not instances:
        raise MergeError("%s holds no MOS instance under %s" % (path, top))
    return instances


# Magic's fingers

Finger = collections.namedtuple("Finger", "drain gate source bulk model w l ad as_ pd ps")


def read_magic(path):
    """Header, fingers and the lines copied unchanged from Magic's netlist."""
    header = None
    fingers = []
    others = []
    for count, text in logical_lines(path):
        where = "%s:%d" % (path, count)
        word = text.split()[0].lower()
        if word == ".subckt":
            if header is not None:
                raise MergeError("%s: a second subcircuit" % where)
            header = text
            continue
        if word == ".ends":
            continue
        if header is None:
            raise MergeError("%s: a card outside the subcircuit: %r" % (where, text))
        letter = word[0]
        if letter in "cr":
            fields = text.split()
            if len(fields) < 4:
                raise MergeError("%s: garbled element %r" % (where, text))
            number(fields[3], where)
            others.append(text)
        elif letter == "x":
            name, nodes, model, params = split_card(text, where)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MergeError("%s: a MOS finger has four nets: %r" % (where, text))
                missing = [key for key in ("w", "l") + JUNCTIONS if key not in params]
                if missing:
                    raise MergeError("%s: finger without %s: %r" % (where, ", ".join(missing), text))
                if params.get("pre_layout", "0") != "0":
                    raise MergeError("%s: finger not at pre_layout=0: %r" % (where, text))
                values = {key: number(params[key], where) for key in ("w", "l") + JUNCTIONS}
                fingers.append(Finger(nodes[0], nodes[1], nodes[2], nodes[3], model, values["w"],
                                      values["l"], values["ad"], values["as"], values["pd"], values["ps"]))
            else:
                others.append(text)
        else:
            raise MergeError("%s: unparsed line %r" % (where, text))
    if header is None:
        raise MergeError("%s holds no subcircuit" % path)
    if not fingers:
        raise MergeError("%s holds no MOS finger" % path)
    return header, fingers, others


# Grouping

def size_key(value):
    return round(value * 1e9)  # nm


def key(gate, bulk, drain, source, model, width, length):
    return (gate, bulk, frozenset((drain, source)), model, size_key(width), size_key(length))


def merge(instances, fingers):
    """Junctions of each instance, in its own drain and source order, per copy.

    Fingers are grouped by gate, bulk, the unordered drain and source pair, model,
    finger width and length. Where several instances share one group (the slices of
    a device), the group's sums are shared among them by their fingers.
    """
    groups = collections.defaultdict(list)
    for finger in fingers:
        groups[key(finger.gate, finger.bulk, finger.drain, finger.source, finger.model,
                   finger.w, finger.l)].append(finger)
    wanted = collections.defaultdict(list)
    for instance in instances:
        wanted[key(instance.gate, instance.bulk, instance.drain, instance.source, instance.model,
                   instance.finger_w, instance.l)].append(instance)

    leftover = [group for group in groups if group not in wanted]
    if leftover:
        finger = groups[leftover[0]][0]
        raise MergeError("%d finger(s) that no instance takes, such as %s %s %s %s %s w=%g l=%g"
                         % (sum(len(groups[group]) for group in leftover), finger.drain, finger.gate,
                            finger.source, finger.bulk, finger.model, finger.w, finger.l))
    total = sum(instance.ng for instance in instances)
    if total != len(fingers):
        raise MergeError("%d fingers against %d in the schematic's instances" % (len(fingers), total))

    merged = []
    for group, members in wanted.items():
        found = groups.get(group, [])
        count = sum(instance.ng for instance in members)
        if len(found) != count:
            raise MergeError("%s: %d fingers against %d in %d instance(s)"
                             % (members[0].name, len(found), count, len(members)))
        # Put each finger in the first instance's drain and source order.
        drain = members[0].drain
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for finger in found:
            if finger.drain == drain:
                sums["ad"] += finger.ad
                sums["pd"] += finger.pd
                sums["as"] += finger.as_
                sums["ps"] += finger.ps
            else:
                sums["ad"] += finger.as_
                sums["pd"] += finger.ps
                sums["as"] += finger.ad
                sums["ps"] += finger.pd
        for instance in members:
            share = {name: sums[name] / len(found) for name in JUNCTIONS}
            reversed_order = instance.drain != drain
            if reversed_order:
                share["ad"], share["as"] = share["as"], share["ad"]
                share["pd"], share["ps"] = share["ps"], share["pd"]
            for name in ("ad", "as"):
                share[name] = max(share[name], AREA_FLOOR)
            merged.append((instance, share))
    merged.sort(key=lambda item: instances.index(item[0]))
    return merged


def device_card(instance, share, view="m"):
    """One device of m copies of its finger, or with the schematic's ng (view 'ng')."""
    name = "X" + instance.name.lstrip("x")
    nets = " ".join((instance.drain, instance.gate, instance.source, instance.bulk))
    if view == "ng":
        ng = instance.ng
        size = "w=%.6gu l=%.6gu ng=%d" % (instance.finger_w * ng * 1e6, instance.l * 1e6, ng)
        junctions = " ".join("%s=%.6g" % (name_, share[name_] * ng) for name_ in JUNCTIONS)
    else:
        size = "w=%.6gu l=%.6gu m=%d" % (instance.finger_w * 1e6, instance.l * 1e6, instance.ng)
        junctions = " ".join("%s=%.6g" % (name_, share[name_]) for name_ in JUNCTIONS)
    return "%s %s %s %s %s pre_layout=0" % (name, nets, instance.model, size, junctions)


def write(path, header, merged, others, source, view="m"):
    how = "as m copies of its finger" if view == "m" else "with the schematic's ng"
    lines = ["* qvco_core, one device per schematic instance %s" % how,
             "* Generated by scripts/merge_fingers.py from %s; do not edit." % source,
             header]
    lines += [device_card(instance, share, view) for instance, share in merged]
    lines += others
    lines.append(".ends")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each schematic instance of the drawn core as one device.")
    parser.add_argument("schematic")
    parser.add_argument("magic")
    parser.add_argument("output")
    parser.add_argument("--top", default="qvco_core")
    parser.add_argument("--view", choices=("m", "ng"), default="m")
    args = parser.parse_args(argv)
    try:
        instances = schematic_instances(args.schematic, args.top)
        header, fingers, others = read_magic(args.magic)
        merged = merge(instances, fingers)
        write(args.output, header, merged, others, args.magic, args.view)
    except MergeError as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    print("merged %d fingers into %d devices, %d other elements copied"
          % (len(fingers), len(merged), len(others)))
    print("wrote %s" % args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
