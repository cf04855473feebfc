"""Wiring capacitance of chosen nets from a Magic-extracted SPICE netlist."""

import fnmatch
import os
import re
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


# A resistor this large to ground is Magic's mark of a floating net, not a connection
FLOAT_OHM = 1e12


def subcircuit(path, name):
    """Ports and body lines of one subcircuit of a SPICE file, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif inside and words[0].lower().startswith(".ends"):
            return ports, body
        elif inside:
            body.append(line)
    raise WiringError("%s: no complete subcircuit %s" % (path, name))


def _ohms(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise WiringError("%s is not a resistance" % text)
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2)]


def lo_lines(path, cell, lines, bias, groups):
    """Wiring of each LO line of an extracted cell by counterpart, in fF, and the floating nets.

    A slice's own net is any net inside the cell that is no port and meets a device terminal.
    A floating net meets no device terminal and is no port."""
    ports, body = subcircuit(path, cell)
    couplings = {}
    connected = set()
    for number, line in enumerate(body, 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise WiringError("%s: capacitor without two nets and a value: %s" % (path, line))
            try:
                value = float(words[3])
            except ValueError:
                raise WiringError("%s: %s is not a capacitance" % (path, words[3])) from None
            if value < 0:
                raise WiringError("%s: negative capacitance in %s" % (path, line))
            for a, b in ((words[1], words[2]), (words[2], words[1])):
                row = couplings.setdefault(a, {})
                row[b] = row.get(b, 0.0) + value
        elif kind == "r":
            if len(words) < 4:
                raise WiringError("%s: resistor without two nets and a value: %s" % (path, line))
            if _ohms(words[3]) < FLOAT_OHM:
                connected.update(words[1:3])
        elif kind in "xmdq":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise WiringError("%s: device without terminals: %s" % (path, line))
            connected.update(plain[:-1])
        else:
            raise WiringError("%s: unread line %s" % (path, line))
    if not couplings:
        raise WiringError("%s: %s has no capacitors" % (path, cell))
    floating = sorted(n for n in couplings if n not in connected and n not in ports and n != "0")
    own = {n for n in connected | set(couplings) if n not in ports and n not in floating and n != "0"}

    report = {}
    for line in lines:
        if line not in couplings:
            raise WiringError("%s: %s has no wiring capacitance" % (path, line))
        row = couplings[line]
        slice_nets = [(v * 1e15, n) for n, v in row.items() if n in own]
        report[line] = {
            "total": sum(row.values()) * 1e15,
            "rf_in": row.get("rf_in", 0.0) * 1e15,
            "bias": sum(row.get(n, 0.0) for n in bias) * 1e15,
            "groups": sum(v for n, v in row.items() if n in groups) * 1e15,
            "lo": sum(v for n, v in row.items() if n in lines) * 1e15,
            "slice": sum(v for v, _ in slice_nets),
            "slice_one": max(slice_nets) if slice_nets else (0.0, ""),
            "supplies": (row.get("vss", 0.0) + row.get("vdd", 0.0)) * 1e15,
        }
    return report, floating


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
