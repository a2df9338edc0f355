"""Decks that command benches write and run: project text, environment, ngspice, and an inlined top cell."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, netlist

INCLUDE = re.compile(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return Path(value)


def project_text(path, seen=()):
    """A project file with its project .include lines read in."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and path not in seen:
            text.append(project_text(Path(match[1]), (*seen, path)))
        else:
            text.append(line)
    return "\n".join(text)


def run(folder, name):
    """Run folder/name in ngspice; a non-zero exit or an error line fails."""
    log = folder / (Path(name).stem + ".log")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed (exit {done.returncode}); see {log}")


def inline(text, cell):
    """Deck text with its one instance of cell replaced by the cell's own lines.

    Inner nets keep ngspice's flattened names (xdut.osc), and the cell's instances stand at the top level under
    their own names, so that .probe reaches their pins.
    """
    subcircuits, top = netlist.parse(text)
    if cell not in subcircuits:
        raise MeasureError(f"the deck does not define {cell}")
    ports, body = subcircuits[cell]
    uses = [words for words in top if words[0][0].lower() == "x" and netlist.instance(words)[1] == cell]
    if len(uses) != 1:
        raise MeasureError(f"the deck has {len(uses)} instances of {cell}, not one")
    nodes, _ = netlist.instance(uses[0])
    prefix = uses[0][0].lower() + "."
    mapping = dict(zip(ports, nodes))
    lines = []
    for words in body:
        if words[0][0].lower() != "x":
            raise MeasureError(f"{cell}: {words[0]} is not a subcircuit instance")
        inner, model = netlist.instance(words)
        nets = [mapping.get(node, node if node == "0" else prefix + node) for node in inner]
        lines.append(" ".join([words[0], *nets, model, *[word for word in words[1:] if "=" in word]]))
    out, inside, done = [], False, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell:
            inside = True
        elif inside:
            inside = keyword != ".ends"
        elif words and words[0].lower() == uses[0][0].lower() and not done:
            out.extend(lines)
            done = True
        else:
            out.append(line)
    return "\n".join(out)
