"""Figures of the converter benches, read from the raw files that their decks write.

    python3 -m measure.report BENCH [RAW]

BENCH is one of BENCHES below; RAW defaults to $SIGNOFF_DIR/BENCH.raw.
"""

import os
import re
from pathlib import Path

from measure import MeasureError, command, cycles, raw

CYCLES = 50
CLOCK = "xdut.osc"
START_LEVEL = 0.1

# regulated mode
# vout is also read as a mean over one nominal clock period, and a pause of over 20 us ends a burst.
RIPPLE_SPAN = 5e-6
BURST_GAP = 20e-6
LOADS = ("0u25", "2u", "0u05")
REGULATED_DECK = Path(__file__).resolve().parent.parent / "benches" / "regulated.spice"

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?", re.I)
PARAMETER = re.compile(r"([a-z_]\w*)\s*=\s*([^\s=]+)", re.I)

# transfer switches as (gate, body, bottom plate of the capacitor on the body node); S0's body is gnd and its
# gate is the key itself (k from LC2, c from LC1)
SWITCHES = []
for branch, key, cold_key in (("a", "k1", "c1"), ("b", "k2", "c2")):
    plate = f"xdut.xcore.b{branch}1"
    SWITCHES += [(f"xdut.xcore.{key}", "0", plate), (f"xdut.{cold_key}", "0", plate)]
    for stage in "123":
        body, plate = f"xdut.xcore.t{branch}{stage}", f"xdut.xcore.b{branch}{stage}"
        SWITCHES += [(f"xdut.xcore.g{stage}_{branch}", body, plate), (f"xdut.xcore.cg{stage}_{branch}", body, plate)]


def _window(vectors, clock=CLOCK):
    return cycles.last_cycles(raw.vector(vectors, "time"), raw.vector(vectors, clock), CYCLES)


def _node(vectors, name):
    return 0.0 if name == "0" else raw.vector(vectors, name)


def _output(vectors):
    """vout, or no figure where the converter never started (a load sink then drives vout below gnd)."""
    vout = raw.vector(vectors, "vout")
    if vout.max() < START_LEVEL:
        raise MeasureError(f"no start: vout never rose above {START_LEVEL} V (highest {vout.max():.3g} V)")
    return vout


def _vout_mean(vectors, window):
    return cycles.mean(raw.vector(vectors, "time"), _output(vectors), *window)


def _mean(vectors, name, window):
    return cycles.mean(raw.vector(vectors, "time"), raw.vector(vectors, name), *window)


def _power(vectors, node, ammeter, window):
    """Mean power into what lies behind a 0 V ammeter whose positive end is on node."""
    time = raw.vector(vectors, "time")
    return cycles.mean(time, raw.vector(vectors, node) * raw.vector(vectors, f"{ammeter}#branch"), *window)


def _efficiency(vectors, window):
    """Output power over the power drawn at the vpd pin, where the converter started."""
    _output(vectors)
    return cycles.efficiency_pct(_power(vectors, "vout", "vload", window), _power(vectors, "vpd", "vpin", window))


def clock(vectors):
    start, end = cycles.last_cycles(raw.vector(vectors, "time"), raw.vector(vectors, "osc"), 5)
    return {"f_khz": 5 / (end - start) / 1e3}


def power_up(vectors):
    figures = {}
    _attempt(figures, "vout_v", lambda: _vout_mean(vectors, _window(vectors)))
    return figures


def light_loaded(vectors, after=300e-6, count=10):
    """Lowest mean of vout over any ten clock cycles after the start-up."""
    figures = {}
    _attempt(figures, "vout_min_v", lambda: cycles.lowest_mean(
        raw.vector(vectors, "time"), _output(vectors), raw.vector(vectors, CLOCK), count, after))
    return figures


def _attempt(figures, name, compute):
    """Store a figure, or the reason it could not be measured, so that the other figures still print."""
    try:
        figures[name] = compute()
    except MeasureError as error:
        figures[name] = error


def steady(vectors, switches=None):
    window = _window(vectors)
    time = raw.vector(vectors, "time")

    def dead_time():
        chosen = SWITCHES if switches is None else switches
        if not chosen:
            raise MeasureError("no transfer switch to judge")
        return 1e9 * min(cycles.dead_time_margin(time, raw.vector(vectors, gate) - _node(vectors, body),
                                                 raw.vector(vectors, plate), 0.3, *window)
                         for gate, body, plate in chosen)

    figures = {}
    _attempt(figures, "vout_v", lambda: _vout_mean(vectors, window))
    _attempt(figures, "efficiency_pct", lambda: _efficiency(vectors, window))
    _attempt(figures, "f_khz", lambda: CYCLES / (window[1] - window[0]) / 1e3)
    _attempt(figures, "vaux_v", lambda: _mean(vectors, "xdut.vaux", window))
    _attempt(figures, "v2_v", lambda: _mean(vectors, "xdut.v2", window))
    _attempt(figures, "input_uw", lambda: _power(vectors, "vpd", "vpin", window) * 1e6)
    _attempt(figures, "dead_time_ns", dead_time)
    return figures


def light(vectors):
    """Operating point under the photodiode: the last 50 cycles."""
    window = _window(vectors)
    figures = {}
    _attempt(figures, "vout_v", lambda: _vout_mean(vectors, window))
    _attempt(figures, "vin_v", lambda: -_mean(vectors, "vpd", window))
    _attempt(figures, "efficiency_pct", lambda: _efficiency(vectors, window))
    _attempt(figures, "f_khz", lambda: CYCLES / (window[1] - window[0]) / 1e3)
    return figures


def overhead(vectors):
    """Input power less what pump_core draws at its vpd pin, plus what its LC2 draws at vdrv."""
    window = _window(vectors)
    total = _power(vectors, "vpd_pin", "vpin", window)
    core = _power(vectors, "vpd_pin", "xcore:vpd", window)
    lc2 = _power(vectors, "vout", "xcore:vdrv", window)
    return {"power_uw": (total - core + lc2) * 1e6, "input_uw": total * 1e6}


def _first_crossing_us(vectors, level):
    """First time vout rises through level, in us from the input step at t = 0; None where it never does."""
    time, vout = raw.vector(vectors, "time"), raw.vector(vectors, "vout")
    found = cycles.crossings(time, vout, level, 1)
    if len(found) == 0:
        print(f"* vout never reached {level} V; highest {vout.max():.4g} V in {time[-1] * 1e6:.0f} us")
        return None
    return found[0] * 1e6


def _crossings(levels):
    def figures(vectors):
        found = {f"t_{str(level).replace('.', 'v')}_us": _first_crossing_us(vectors, level) for level in levels}
        return {name: value for name, value in found.items() if value is not None}
    return figures


def deck_seconds(deck, names):
    """Times from the .param lines of a deck, by name. Each must be a plain number with an optional scale."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    written = {}
    for line in deck.read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".param":
            written.update((name.lower(), value) for name, value in PARAMETER.findall(words[1]))
    found = {}
    for name in names:
        if name not in written:
            raise MeasureError(f"{deck}: no .param {name}")
        match = NUMBER.fullmatch(written[name])
        if not match:
            raise MeasureError(f"{deck}: .param {name}={written[name]} is not a plain number")
        found[name] = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    return found


def regulated_windows(deck):
    """Windows of the regulated deck by load, and the step window, read from its .param lines."""
    bounds = {load: (f"from_{load}", f"to_{load}") for load in LOADS}
    bounds["step"] = ("t_step", "t_end")
    times = deck_seconds(deck, [name for pair in bounds.values() for name in pair])
    windows = {}
    for key, (first, last) in bounds.items():
        if not times[first] < times[last]:
            raise MeasureError(f"{deck}: window {key} runs from {times[first]:g} to {times[last]:g} s")
        windows[key] = (times[first], times[last])
    return windows


def _vout_extremes(vectors, window):
    return cycles.extremes(raw.vector(vectors, "time"), _output(vectors), *window)


def _vout_mean_extremes(vectors, window):
    _, means = cycles.sliding_mean(raw.vector(vectors, "time"), _output(vectors), RIPPLE_SPAN, *window)
    return float(means.min()), float(means.max())


def _band(figures, vectors, load, window):
    """Lowest and highest vout in the window, raw and as a mean over one clock period."""
    _attempt(figures, f"low_{load}_v", lambda: _vout_extremes(vectors, window)[0])
    _attempt(figures, f"high_{load}_v", lambda: _vout_extremes(vectors, window)[1])
    _attempt(figures, f"low_mean_{load}_v", lambda: _vout_mean_extremes(vectors, window)[0])
    _attempt(figures, f"high_mean_{load}_v", lambda: _vout_mean_extremes(vectors, window)[1])


def _band_extreme(figures, side, pick):
    """Lowest or highest vout over every load's window; fails if any window has no figure."""
    found = [figures[f"{side}_{load}_v"] for load in LOADS]
    failed = [value for value in found if isinstance(value, Exception)]
    if failed:
        raise MeasureError(f"band {side}: {failed[0]}")
    return pick(found)


def _regulation_cycles(vectors, window):
    """The window cut to whole regulation cycles, from the first to the last burst that starts inside it.

    A burst starts as vout falls through the lower threshold, so the storage and load capacitors hold the same
    charge at both ends and their energy drops out of the efficiency. A window cut mid-burst would also count
    part of a burst's input. A clock that runs through the whole window leaves the window as it is.
    """
    time = raw.vector(vectors, "time")
    found = cycles.bursts(time, raw.vector(vectors, CLOCK), BURST_GAP, time[0], time[-1])
    start, end = window
    starts = [first for first, _ in found if start <= first <= end]
    if len(starts) >= 2:
        return starts[0], starts[-1]
    if any(first <= start and last >= end - BURST_GAP for first, last in found):
        return window
    raise MeasureError(f"{len(starts)} bursts start between {start:g} and {end:g} s and the clock holds in between, "
                       "so the window holds no whole regulation cycle")


def regulated(vectors, deck=None):
    """vout band at each load, efficiency and regulator current at 0.25 uA, the load step, and the bursts."""
    windows = regulated_windows(REGULATED_DECK if deck is None else deck)

    # ngspice ends a run a rounding error short of its stop time
    last = raw.vector(vectors, "time")[-1]
    windows = {key: (start, last if last < end < last + 1e-12 else end) for key, (start, end) in windows.items()}

    def regulator_na():
        _output(vectors)
        return 1e9 * _mean(vectors, "vreg#branch", windows["0u25"])

    def burst_count():
        _output(vectors)
        return len(cycles.bursts(raw.vector(vectors, "time"), raw.vector(vectors, CLOCK), BURST_GAP, *windows["0u05"]))

    figures = {}
    for load in LOADS:
        _band(figures, vectors, load, windows[load])
    _attempt(figures, "band_low_v", lambda: _band_extreme(figures, "low", min))
    _attempt(figures, "band_high_v", lambda: _band_extreme(figures, "high", max))
    _attempt(figures, "efficiency_0u25_pct", lambda: _efficiency(vectors, _regulation_cycles(vectors, windows["0u25"])))
    _attempt(figures, "regulator_na", regulator_na)
    _attempt(figures, "step_low_v", lambda: _vout_extremes(vectors, windows["step"])[0])
    _attempt(figures, "step_low_mean_v", lambda: _vout_mean_extremes(vectors, windows["step"])[0])
    _attempt(figures, "bursts_0u05", burst_count)
    return figures


def light_regulated(vectors, after=400e-6):
    """vout band at full light and 0.25 uA, from after the start-up to the end of the run."""
    figures = {}
    _band(figures, vectors, "0u25", (after, raw.vector(vectors, "time")[-1]))
    return figures


BENCHES = {"clock": clock, "power_up": power_up, "steady": steady, "overhead": overhead, "light_loaded": light_loaded,
           "light": light, "regulated": regulated, "light_regulated": light_regulated,
           "full_light": _crossings([0.9]), "cold_start": _crossings([0.7, 0.6]),
           "cold_start_regulated": _crossings([0.7, 0.6])}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m measure.report {{{','.join(BENCHES)}}} [RAW]")
    bench = arguments[0]
    if len(arguments) > 1:
        path = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}.raw"
    else:
        raise MeasureError("give the raw file, or set SIGNOFF_DIR")
    for name, value in BENCHES[bench](raw.read(path)).items():
        if isinstance(value, MeasureError):
            print(f"* {name} not measured: {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main)
