"""Wiring capacitance of chosen nets from a Magic-extracted SPICE netlist."""

import fnmatch
import os
import sys


class WiringError(Exception):
    pass


def read(path):
    """{net: {other net: farads}} from every capacitor of the first subcircuit, both ways."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError("%s: no subcircuit" % path)
    couplings = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WiringError("%s:%d: capacitor without two nets and a value" % (path, number))
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError("%s:%d: %s is not a capacitance" % (path, number, words[3])) from None
        if value < 0:
            raise WiringError("%s:%d: negative capacitance" % (path, number))
        first, second = words[1], words[2]
        for a, b in ((first, second), (second, first)):
            row = couplings.setdefault(a, {})
            row[b] = row.get(b, 0.0) + value
    if not couplings:
        raise WiringError("%s: no capacitors" % path)
    return couplings


def summary(couplings, net, supplies=("vdd", "vss")):
    """Total, to the supplies, and the largest coupling to a signal net, in fF."""
    if net not in couplings:
        raise WiringError("net %s has no wiring capacitance in the extraction" % net)
    row = couplings[net]
    total = sum(row.values()) * 1e15
    grounded = sum(v for n, v in row.items() if n in supplies) * 1e15
    signals = [(v, n) for n, v in row.items() if n not in supplies]
    largest = max(signals) if signals else (0.0, "")
    return total, grounded, largest[0] * 1e15, largest[1]


def table(path, groups):
    """Printed table of the nets of groups [(label, limit in fF, [net patterns])]. Returns the
    nets over their limit."""
    couplings = read(path)
    print("\n  %-16s %8s %8s %8s  %-18s %s" % ("net", "total", "supply", "largest", "to", "(fF)"))
    over = []
    for label, limit, patterns in groups:
        nets = sorted({n for n in couplings for p in patterns if fnmatch.fnmatchcase(n, p)})
        missing = [p for p in patterns if not any(fnmatch.fnmatchcase(n, p) for n in couplings)]
        if missing:
            raise WiringError("%s: no net matches %s" % (path, ", ".join(missing)))
        print("  %s, at most %g fF" % (label, limit))
        for net in nets:
            total, grounded, largest, other = summary(couplings, net)
            flag = "  over" if total > limit else ""
            print("  %-16s %8.1f %8.1f %8.1f  %-18s%s" % (net, total, grounded, largest, other, flag))
            if total > limit:
                over.append(net)
    print("  Read from %s" % os.path.relpath(path))
    return over


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: wiring.py EXTRACTED.spice NET...")
    try:
        table(sys.argv[1], [("chosen nets", float("inf"), sys.argv[2:])])
    except (OSError, WiringError) as error:
        sys.exit("wiring.py: %s" % error)
