"""Figures of the converter benches, read from the raw files that their decks write.

    python3 -m measure.report BENCH [RAW]

BENCH is one of BENCHES below; RAW defaults to $SIGNOFF_DIR/BENCH.raw.
"""

import os
from pathlib import Path

from measure import MeasureError, command, cycles, raw

CYCLES = 50
CLOCK = "xdut.osc"
START_LEVEL = 0.1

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


BENCHES = {"clock": clock, "power_up": power_up, "steady": steady, "overhead": overhead, "light_loaded": light_loaded,
           "light": light,
           "full_light": _crossings([0.9]), "cold_start": _crossings([0.7, 0.6])}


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
