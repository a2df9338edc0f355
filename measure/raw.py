"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy

from measure import MeasureError


def read(path):
    """Vectors of a real-valued ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = numpy.frombuffer(body[:count * points * 8], dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def write(path, vectors):
    """Write vectors as an ngspice binary raw file (the first vector is the scale)."""
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    lines = ["Title: written by measure.raw", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def vector(vectors, name):
    """One vector by node or source name (vout, v(vout), vload#branch, i(vload)), with a clear error where it is missing."""
    name = name.lower()
    names = [name, f"v({name})"]
    if name.endswith("#branch"):
        names.append(f"i({name.removesuffix('#branch')})")
    for candidate in names:
        if candidate in vectors:
            return vectors[candidate]
    raise MeasureError(f"vector {name} is not in the raw file (has {', '.join(sorted(vectors))})")
