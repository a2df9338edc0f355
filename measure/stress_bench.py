"""Stress bench: simulates a deck with every device terminal saved, then scans every device's terminal pairs.

    python3 -m measure.stress_bench DECK CLOCK

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, command, netlist, raw, stress

RAW = "stress.raw"


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return Path(value)


def _project_text(path, seen=()):
    """A project file with its project .include lines read in."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and path not in seen:
            text.append(_project_text(Path(match[1]), (*seen, path)))
        else:
            text.append(line)
    return "\n".join(text)


def build(deck_path, header, cells):
    """The deck to run, and the pair table of its devices."""
    deck = _project_text(Path(deck_path))
    lines = deck.splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise MeasureError(f"{deck_path}: no .control block")
    subcircuits, top = netlist.parse(cells.read_text() + "\n" + "\n".join(lines[1:]))
    table = netlist.pairs(netlist.devices(subcircuits, top))
    names = netlist.save_names(table)
    saves = [f".save {' '.join(f'v({net})' for net in names[index:index + 8])}" for index in range(0, len(names), 8)]
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            body.extend(saves)
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {cells}", *body, ""])
    return text, table


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: python3 -m measure.stress_bench DECK CLOCK")
    deck_path, clock = arguments
    folder = _environment("SIGNOFF_DIR")
    text, table = build(deck_path, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"))
    if f"write {RAW}" not in text:
        raise MeasureError(f"{deck_path}: the deck must end its run with 'write {RAW}'")
    (folder / "stress.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed (exit {done.returncode}); see {folder / 'stress.log'}")
    pair, volts = stress.scan(raw.read(folder / RAW), table, clock)
    print(f"* worst pair {pair[0]} to {pair[1]}, on {', '.join(table[pair][:4])}")
    print(f"max_v = {volts:.6g}")


if __name__ == "__main__":
    command(main)
