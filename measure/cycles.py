"""Edges, cycle windows and averages of sampled waveforms."""

import numpy

from measure import MeasureError


def _checked(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} against {values.shape}")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError("samples hold NaN or infinity")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, direction):
    """Times where values cross level, rising (direction +1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    time, values = _checked(time, values)
    above = values > level
    if direction == 1:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def last_cycles(time, clock, count=50, level=None):
    """Start and end of the last count whole cycles of clock, between rising edges."""
    time, clock = _checked(time, clock)
    if level is None:
        level = 0.5 * (clock.min() + clock.max())
    edges = crossings(time, clock, level, 1)
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising clock edges, {count + 1} needed for {count} cycles")
    return edges[-count - 1], edges[-1]


def lowest_mean(time, values, clock, count, after, level=None):
    """Lowest mean of values over any count whole cycles of clock that start after the given time."""
    time, clock = _checked(time, clock)
    if level is None:
        level = 0.5 * (clock.min() + clock.max())
    edges = crossings(time, clock, level, 1)
    edges = edges[edges >= after]
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising clock edges after {after:g} s, {count + 1} needed for {count} cycles")
    return min(mean(time, values, edges[index], edges[index + count]) for index in range(len(edges) - count))


def mean(time, values, start, end):
    """Mean of values over [start, end], trapezoidal, with interpolated ends."""
    time, values = _checked(time, values)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the samples, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)) / (end - start))


def energy(time, power, start, end):
    """Integral of power over [start, end]."""
    return mean(time, power, start, end) * (end - start)


def extremes(time, values, start, end):
    """Lowest and highest value within [start, end], ends interpolated."""
    time, values = _checked(time, values)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the samples, {time[0]:g} to {time[-1]:g} s")
    inside = values[(time > start) & (time < end)]
    ends = numpy.interp([start, end], time, values)
    samples = numpy.concatenate((ends, inside))
    return float(samples.min()), float(samples.max())


def peak_to_peak(time, values, start, end):
    """Highest less lowest value within [start, end], ends interpolated."""
    low, high = extremes(time, values, start, end)
    return high - low


def _area(time, values, area, points):
    """Integral of the linear interpolation of values from time[0] to each point."""
    index = numpy.clip(numpy.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    level = numpy.interp(points, time, values)
    return area[index] + 0.5 * (values[index] + level) * (points - time[index])


def sliding_mean(time, values, width, start, end):
    """Means of values over every span of the given width inside [start, end], by the end of each span.

    The spans end at start + width, at each sample after that, and at end. Each mean is exact for the linear
    interpolation between samples, so a periodic ripple of period width averages out whatever its phase.
    """
    time, values = _checked(time, values)
    if not width > 0:
        raise MeasureError(f"width {width:g} s is not positive")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the samples, {time[0]:g} to {time[-1]:g} s")
    if end - start < width:
        raise MeasureError(f"window {start:g} to {end:g} s is shorter than the {width:g} s span")
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time))))
    ends = numpy.concatenate(([start + width], time[(time > start + width) & (time < end)], [end]))
    return ends, (_area(time, values, area, ends) - _area(time, values, area, ends - width)) / width


def bursts(time, clock, gap, start, end, level=None):
    """Runs of clock edges inside [start, end] with no gap longer than gap between them, as (first, last) edge.

    Edges are crossings of level in either direction, by default half way between the clock's extremes over
    the whole record. A burst that runs across start or end counts by its edges inside.
    """
    time, clock = _checked(time, clock)
    if not gap > 0:
        raise MeasureError(f"gap {gap:g} s is not positive")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the samples, {time[0]:g} to {time[-1]:g} s")
    if level is None:
        if not clock.max() > clock.min():
            raise MeasureError("the clock never moves")
        level = 0.5 * (clock.min() + clock.max())
    edges = numpy.sort(numpy.concatenate((crossings(time, clock, level, 1), crossings(time, clock, level, -1))))
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) == 0:
        return []
    breaks = numpy.nonzero(numpy.diff(edges) > gap)[0]
    firsts = numpy.concatenate(([edges[0]], edges[breaks + 1]))
    lasts = numpy.concatenate((edges[breaks], [edges[-1]]))
    return [(float(first), float(last)) for first, last in zip(firsts, lasts)]


def efficiency_pct(power_out, power_in):
    """Output over input power, in percent; input power must be positive."""
    if not power_in > 0:
        raise MeasureError(f"input power {power_in:g} W is not positive")
    return 100.0 * power_out / power_in


def dead_time_margin(time, drive, plate, off_level, start, end, share=0.25):
    """Smallest time from a gate drive falling below off_level to the next plate edge, within [start, end].

    A plate edge is a crossing of half the plate's swing; it starts where the plate last left its old level by
    share of the swing, so a dip that never reaches half the swing (charge drawn through the driver) is no edge.
    A plate edge that starts while the drive is still above off_level gives a negative margin: minus the time
    until the drive does fall.
    """
    time, drive = _checked(time, drive)
    _, plate = _checked(time, plate)
    inside = (time >= start) & (time <= end)
    low, high = numpy.percentile(plate[inside], [5, 95])
    swing = high - low
    if swing <= 0:
        raise MeasureError("the plate does not move")
    edges = []
    for direction, level in ((1, low + share * swing), (-1, high - share * swing)):
        departures = crossings(time, plate, level, direction)
        for middle in crossings(time, plate, low + 0.5 * swing, direction):
            earlier = departures[departures <= middle]
            if len(earlier):
                edges.append(earlier[-1])
    edges = numpy.sort(numpy.array(edges))
    edges = edges[(edges >= start) & (edges <= end)]
    falls = crossings(time, drive, off_level, -1)
    if len(edges) == 0 or len(falls) == 0:
        raise MeasureError("no plate edge or no falling gate in the window")
    margins = []
    for edge in edges:
        if numpy.interp(edge, time, drive) > off_level:
            later = falls[falls > edge]
            margins.append(edge - later[0] if len(later) else edge - end)
        else:
            earlier = falls[falls <= edge]
            if len(earlier):
                margins.append(edge - earlier[-1])
    if not margins:
        raise MeasureError("no plate edge follows a falling gate")
    return float(min(margins))


def phase_timing(time, reference, signal, count, lead=0.02):
    """Rise and fall of signal after each rising edge of reference, as shares of reference's period.

    Both are averaged over the last count whole cycles of reference, and edges are taken at half of each
    waveform's swing over those cycles. A rise up to lead of a period ahead of its reference edge belongs
    to that cycle (a negative share), so that a phase that rises with the reference is not lost to jitter.
    The fall is the first one after the rise, so it can lie beyond 1 for a phase that spans the reference
    edge.
    """
    time, reference = _checked(time, reference)
    _, signal = _checked(time, signal)
    start, end = last_cycles(time, reference, count)
    period = (end - start) / count
    inside = (time >= start - period) & (time <= end + period)
    edges = crossings(time, reference, 0.5 * (reference[inside].min() + reference[inside].max()), 1)
    edges = edges[(edges >= start - 0.5 * period) & (edges <= end - 0.5 * period)]
    low, high = signal[inside].min(), signal[inside].max()
    if not high > low:
        raise MeasureError("the phase does not move")
    rises = crossings(time, signal, 0.5 * (low + high), 1)
    falls = crossings(time, signal, 0.5 * (low + high), -1)
    rise_shares, fall_shares = [], []
    for edge in edges:
        rise = rises[(rises >= edge - lead * period) & (rises < edge + (1 - lead) * period)]
        if len(rise) == 0:
            raise MeasureError(f"no rising phase edge in the cycle from {edge:g} s")
        fall = falls[falls > rise[0]]
        if len(fall) == 0:
            raise MeasureError(f"no falling phase edge after {rise[0]:g} s")
        rise_shares.append((rise[0] - edge) / period)
        fall_shares.append((fall[0] - edge) / period)
    return float(numpy.mean(rise_shares)), float(numpy.mean(fall_shares))
