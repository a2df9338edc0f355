"""Largest voltage between any two terminals of any device of the IP."""

import numpy

from measure import MeasureError, cycles, raw


def worst(spans):
    """The pair with the largest span from {pair: volts}; ties go to the first pair in sorted order."""
    if not spans:
        raise MeasureError("no device pair to judge")
    best = None
    for pair in sorted(spans):
        value = spans[pair]
        if not numpy.isfinite(value):
            raise MeasureError(f"span of {pair} is {value}")
        if best is None or value > spans[best]:
            best = pair
    return best, float(spans[best])


def spans(vectors, table, start, end):
    """Largest |v(a) - v(b)| over [start, end] for every pair of the table."""
    time = raw.vector(vectors, "time")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {end:g} s")

    def voltage(net):
        if net == "0":
            return numpy.zeros(inside.sum())
        for name in (net, f"v({net})"):
            if name in vectors:
                return vectors[name][inside]
        raise MeasureError(f"net {net} was not saved")

    return {pair: float(numpy.max(numpy.abs(voltage(pair[0]) - voltage(pair[1])))) for pair in table}


def scan(vectors, table, clock, count=50):
    """Worst pair over the last count cycles of the clock vector."""
    start, end = cycles.last_cycles(raw.vector(vectors, "time"), raw.vector(vectors, clock), count)
    return worst(spans(vectors, table, start, end))
