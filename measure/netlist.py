"""Flattening of the IP's SPICE netlist into kit devices and their terminal nets."""

from measure import MeasureError

KIT_PREFIX = "sky130_fd_pr__"


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def instance(words):
    """Nodes and subcircuit name of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(plain) < 2:
        raise MeasureError(f"instance {' '.join(words)!r} names no nodes")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def parse(text):
    """Subcircuits (name: (ports, lines)) and the top-level lines of a netlist."""
    subcircuits, top, inside = {}, [], None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = words[1].lower()
            subcircuits[inside] = (ports, [])
        elif keyword == ".ends":
            if inside is None:
                raise MeasureError(".ends without .subckt")
            inside = None
        elif inside is not None:
            subcircuits[inside][1].append(words)
        else:
            top.append(words)
    if inside is not None:
        raise MeasureError(f".subckt {inside} has no .ends")
    return subcircuits, top


def devices(subcircuits, top):
    """Kit devices under the top-level instances of our subcircuits, as (path, model, [nets])."""
    found = []

    def expand(lines, prefix, mapping):
        for words in lines:
            kind = words[0][0].lower()
            if kind == "c":
                continue
            if kind != "x":
                if prefix:
                    raise MeasureError(f"{prefix}{words[0].lower()}: element {words[0]} is neither a kit device nor a subcircuit")
                continue
            nodes, model = instance(words)
            nets = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            name = prefix + words[0].lower()
            if model.startswith(KIT_PREFIX):
                if prefix:
                    found.append((name, model, nets))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{name}: {len(nets)} nodes for the {len(ports)} ports of {model}")
                expand(body, name + ".", dict(zip(ports, nets)))
            elif prefix:
                raise MeasureError(f"{name}: subcircuit {model} is not in the netlist")

    expand(top, "", {})
    if not found:
        raise MeasureError("no kit device under the top-level instances")
    return found


def pairs(found):
    """Every pair of distinct terminal nets of every device: {(net, net): [device, ...]}."""
    table = {}
    for name, _, nets in found:
        unique = sorted(set(nets))
        for first in range(len(unique)):
            for second in range(first + 1, len(unique)):
                table.setdefault((unique[first], unique[second]), []).append(name)
    return table


def save_names(table):
    """Nets to save, as ngspice vector names (ground excluded)."""
    return sorted({net for pair in table for net in pair if net != "0"})

