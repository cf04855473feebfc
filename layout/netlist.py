"""SPICE subcircuit reader that flattens a cell to the kit's devices."""

import re

KIT = "sky130_fd_pr__"

# Terminal names of the kit devices, in the order the kit's subcircuits take them
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("r1", "r2", "b"), "mim": ("top", "bottom")}


class NetlistError(ValueError):
    pass


class Element:
    """A kit device of the flattened cell: its hierarchical name, model, nets by terminal and
    parameters (floats)."""

    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.junctions = {}

    @property
    def kind(self):
        return kind_of(self.model)

    def __repr__(self):
        return "Element(%s, %s, %s)" % (self.name, self.model, self.nets)


def kind_of(model):
    body = model[len(KIT):]
    if re.match(r"[np]fet_", body):
        return "mos"
    if body.startswith("res_"):
        return "res"
    if body.startswith("cap_mim"):
        return "mim"
    raise NetlistError("unsupported kit device %s" % model)


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|n|m|k|p|f)?", text)
    if not match:
        raise NetlistError("%s: %r is not a number" % (where, text))
    scale = {None: 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "k": 1e3, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text, source):
    """Lines with comments removed and continuations joined, each with its line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("%s:%d: continuation with nothing to continue" % (source, number_))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number_, line))
    return lines


def read(paths):
    """Subcircuits of the files: {name: (ports, [(instance, [nodes], target, {param: text})])}."""
    subckts = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        current = None
        for line_number, line in logical_lines(text, path):
            where = "%s:%d" % (path, line_number)
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError("%s: .subckt inside %s" % (where, current))
                if len(tokens) < 3:
                    raise NetlistError("%s: .subckt needs a name and ports" % where)
                current = tokens[1]
                if current in subckts:
                    raise NetlistError("%s: %s defined twice" % (where, current))
                subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError("%s: .ends outside a subcircuit" % where)
                current = None
            elif tokens[0] == ".end":
                break
            elif tokens[0].startswith("x"):
                if current is None:
                    raise NetlistError("%s: instance outside a subcircuit" % where)
                positional = [t for t in tokens[1:] if "=" not in t]
                params = {}
                for token in tokens[1:]:
                    if "=" in token:
                        key, _, value = token.partition("=")
                        if not key or not value:
                            raise NetlistError("%s: garbled parameter %r" % (where, token))
                        params[key] = value
                if len(positional) < 2:
                    raise NetlistError("%s: instance %s needs nodes and a subcircuit" % (where, tokens[0]))
                subckts[current][1].append((tokens[0], positional[:-1], positional[-1], params, where))
            else:
                raise NetlistError("%s: unsupported line %r" % (where, line))
        if current is not None:
            raise NetlistError("%s: %s has no .ends" % (path, current))
    return subckts


def flatten(subckts, top):
    """The kit devices of top, named instance.instance..., and top's ports. Nets inside an
    instance are named after it the same way (xdiv.q)."""
    if top not in subckts:
        raise NetlistError("no subcircuit %s" % top)
    elements = []

    def walk(name, prefix, bound, depth):
        if depth > 20:
            raise NetlistError("%s nests too deep" % name)
        ports, instances = subckts[name]

        def net(node):
            return bound.get(node, prefix + node)

        for instance, nodes, target, params, where in instances:
            if target.startswith(KIT):
                kind = kind_of(target)
                terminals = TERMINALS[kind]
                if len(nodes) != len(terminals):
                    raise NetlistError("%s: %s has %d nodes, a %s takes %d"
                                       % (where, instance, len(nodes), target, len(terminals)))
                values = {key: number(value, where) for key, value in params.items() if key in ("w", "l", "m")}
                for key in ("w", "l"):
                    if key not in values:
                        raise NetlistError("%s: %s has no %s" % (where, instance, key))
                if values.get("m", 1) != 1:
                    raise NetlistError("%s: %s has m, draw separate instances" % (where, instance))
                element = Element(prefix + instance, target, dict(zip(terminals, [net(n) for n in nodes])), values)
                element.junctions = {key: number(value, where) for key, value in params.items()
                                     if key in ("ad", "as", "pd", "ps")}
                elements.append(element)
            elif target in subckts:
                inner_ports = subckts[target][0]
                if len(nodes) != len(inner_ports):
                    raise NetlistError("%s: %s has %d nodes, %s takes %d"
                                       % (where, instance, len(nodes), target, len(inner_ports)))
                walk(target, prefix + instance + ".",
                     dict(zip(inner_ports, [net(n) for n in nodes])), depth + 1)
            else:
                raise NetlistError("%s: %s calls unknown subcircuit %s" % (where, instance, target))

    ports = subckts[top][0]
    walk(top, "", {port: port for port in ports}, 0)
    return elements, ports
