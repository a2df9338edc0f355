"""Overhead bench: the converter deck with pdboost placed at the top level, so that .probe reads pump_core's pins.

    python3 -m measure.overhead_bench DECK

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

from measure import MeasureError, command, deck, raw, report

RAW = "overhead.raw"


def build(deck_path, header, cells):
    lines = deck.inline(deck.project_text(deck_path), "pdboost").splitlines()
    if not any(line.strip().lower().startswith(".probe") for line in lines):
        raise MeasureError(f"{deck_path}: no .probe line")
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *lines[1:], ""])


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.overhead_bench DECK")
    folder = deck.environment("SIGNOFF_DIR")
    text = build(arguments[0], deck.environment("SIGNOFF_HEADER"), deck.environment("SIGNOFF_NETLIST"))
    if f"write {RAW}" not in text:
        raise MeasureError(f"{arguments[0]}: the deck must end its run with 'write {RAW}'")
    (folder / "overhead.sp").write_text(text)
    deck.run(folder, "overhead.sp")
    for name, value in report.overhead(raw.read(folder / RAW)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main)
