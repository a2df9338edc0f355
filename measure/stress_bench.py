"""Stress bench: simulates a deck with every device terminal saved, then scans every device's terminal pairs.

    python3 -m measure.stress_bench DECK CLOCK

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

from measure import MeasureError, command, deck, netlist, raw, stress

RAW = "stress.raw"


def build(deck_path, header, cells):
    """The deck to run, and the pair table of its devices."""
    lines = deck.project_text(deck_path).splitlines()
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
    folder = deck.environment("SIGNOFF_DIR")
    text, table = build(deck_path, deck.environment("SIGNOFF_HEADER"), deck.environment("SIGNOFF_NETLIST"))
    if f"write {RAW}" not in text:
        raise MeasureError(f"{deck_path}: the deck must end its run with 'write {RAW}'")
    (folder / "stress.sp").write_text(text)
    deck.run(folder, "stress.sp")
    pair, volts = stress.scan(raw.read(folder / RAW), table, clock)
    print(f"* worst pair {pair[0]} to {pair[1]}, on {', '.join(table[pair][:4])}")
    print(f"max_v = {volts:.6g}")


if __name__ == "__main__":
    command(main)
