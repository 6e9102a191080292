# Tank net wiring capacitance
import argparse
import collections
import re
import sys

DRAINS = ["d_ip", "d_in", "d_qp", "d_qn"]
GATES = ["g_ip", "g_in", "g_qp", "g_qn"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class WiringError(Exception):
    pass


def value(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise WiringError("not a capacitance: %r" % text)
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def lines(path):
    # Join continuation lines, which start with '+', to the line above.
    joined = []
    with open(path) as deck:
        for raw in deck:
            text = raw.strip()
            if text.startswith("+") and joined:
                joined[-1] += " " + text[1:]
            else:
                joined.append(text)
    return joined


def read(path):
    """Total parasitic capacitance on each net, in farads.

    Every C element is a wire's capacitance, whether to ground or to another
    net, so it is counted on both of its nodes. Devices (X lines) are left out.
    """
    totals = collections.Counter()
    found = 0
    for number, text in enumerate(lines(path), 1):
        if not text.lower().startswith("c"):
            continue
        fields = text.split()
        if len(fields) < 4:
            raise WiringError("%s:%d: capacitor line too short: %r" % (path, number, text))
        farads = value(fields[3])
        if farads < 0:
            raise WiringError("%s:%d: negative capacitance: %r" % (path, number, text))
        for node in fields[1:3]:
            totals[node.lower()] += farads
        found += 1
    if not found:
        raise WiringError("%s holds no capacitors" % path)
    return totals


def spread_pct(values):
    """Largest less smallest, over the mean."""
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / mean * 100.0


def report(totals, nets=None):
    wanted = [net.lower() for net in nets] if nets else DRAINS + GATES
    missing = [net for net in wanted if totals.get(net, 0.0) <= 0.0]
    if missing:
        raise WiringError("no wiring on " + ", ".join(missing))
    figures = [("%s_ff" % net, totals[net] * 1e15) for net in wanted]
    if not nets:
        figures.append(("d_spread_pct", spread_pct([totals[net] for net in DRAINS])))
        figures.append(("g_spread_pct", spread_pct([totals[net] for net in GATES])))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of the tank nets")
    parser.add_argument("netlist", nargs="?", default="build/extracted/qvco_core.spice")
    parser.add_argument("--nets", nargs="+", help="report these nets instead, without spreads")
    args = parser.parse_args(argv)
    print("reading", args.netlist)
    try:
        figures = report(read(args.netlist), args.nets)
    except (OSError, WiringError) as error:
        print("wiring: %s" % error, file=sys.stderr)
        return 1
    for name, number in figures:
        print("%s = %.3f" % (name, number))
    return 0


if __name__ == "__main__":
    sys.exit(main())
