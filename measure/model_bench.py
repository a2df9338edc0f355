"""Model bench: block runs give the behavioural model its parameters at one corner, and the converter's steady run
gives the transistor figure that the model's steady Vout is compared with.

    python3 -m measure.model_bench [--start] [--regulated]

--regulated adds the regulated mode's parameters from the regulator's block bench and a held run of the drive
side, and the model's regulated efficiency at 0.25 uA on the bench's source. It takes too long for CI, which
never passes it.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import json
import math
import os
import re
from dataclasses import asdict
from pathlib import Path

import numpy

from measure import MeasureError, command, cycles, deck, netlist, raw, report
from model import converter

CLOCK_DECK = "benches/clock.spice"
DRIVE_DECK = "benches/model/drive.spice"
CORE_DECK = "benches/model/core.spice"
STEADY_DECK = "benches/steady.spice"
REGULATOR_DECK = "benches/blocks/regulator.spice"
HELD_DECK = "benches/model/held.spice"

LOW_INPUT = 0.30
REFERENCE_INPUT = 0.40
START_LOAD = 0.1e-6
START_LOAD_F = 50e-12
LC2_FROM_VOUT = "Vdrv vout vdrv 0"
LC2_FROM_GND = "Vdrv 0 vdrv 0"
START_SHARE = 0.9
DRIVE_STOP = {True: 500e-6, False: 1.2e-3}
# at Vin 0.40 V vaux is up within 110 us at every corner; a slower clock than the corners give
# lengthens the run
DRIVE_SETTLE = 120e-6
SOURCE_OHM = 1e3
LOAD = 2e-6
CORE_SETTLE, CORE_AVERAGE = 25, 25
PHASE_CYCLES = 20
PLATES = {f"t{branch}{stage}": f"b{branch}{stage}" for branch in "ab" for stage in "123"}
BRANCHES = 2
# an idle LC2 fed from gnd returns a few tens of pA of leakage
IDLE_LC2 = 1e-9
EXPRESSION = re.compile(r"\{[^}]*\}")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
CELL_INCLUDE = re.compile(r"^\s*\.inc\w*\s+['\"]?cells/", re.I | re.M)

# held run: the hold arrives SETTLE_CYCLES after the drive run's settling time. At slow_cold v2 falls only
# about 0.4 mV/us while held and takes some 110 us to reach the refresh level.
SETTLE_CYCLES = 20
HELD_TIME = 200e-6
REFRESH_TIME = 80e-6
RUNNING_CYCLES = 5
HELD_SETTLE = 2e-6
# the regulator's own release in the held run may lag the block bench's ratio by its response time
REFRESH_AGREEMENT = 0.1
# the regulated bench's light load, on the same source as the steady run
REGULATED_LOAD = 0.25e-6


def _deck(path, header, cells, vdd=None, ahead=""):
    """A project deck with the header, cells and any parameters ahead of it, and vdd written out in its
    expressions where a run needs another input."""
    lines = deck.project_text(path).splitlines()
    body = "\n".join(lines[1:])
    if vdd is not None:
        body = EXPRESSION.sub(lambda match: re.sub(r"\bvdd\b", f"{vdd:g}", match[0]), body)
    return "\n".join([lines[0], f".include {header}", f".include {cells}", ahead + body, ""])


def _simulate(folder, name, text, raw_name):
    if f"write {raw_name}" not in text:
        raise MeasureError(f"{name}: the deck must end its run with 'write {raw_name}'")
    (folder / name).write_text(text)
    deck.run(folder, name)
    return raw.read(folder / raw_name)


def _value(word):
    """A SPICE value with an optional scale letter."""
    scales = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = word.lower()
    try:
        if text and text[-1] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text)
    except ValueError:
        raise MeasureError(f"unreadable value {word!r}") from None


def printed_figures(text, names):
    """The named 'name = number' lines of a run's log."""
    found = {name.lower(): word for name, word in PRINTED.findall(text)}
    figures = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"the run printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"the run printed {name} = {found[name]!r}, not a number") from None
        if not numpy.isfinite(figures[name]):
            raise MeasureError(f"the run printed {name} = {found[name]}")
    return figures


def regulator_parameters(text):
    """Band, supply current and refresh ratio from the regulator block bench's printed figures."""
    figures = printed_figures(text, ("v_lo_v", "v_hi_v", "i_reg_na", "v2_release_vin"))
    if not figures["v_hi_v"] > figures["v_lo_v"] > 0:
        raise MeasureError(f"regulator thresholds {figures['v_lo_v']:g} V and {figures['v_hi_v']:g} V are not a band")
    if not figures["i_reg_na"] > 0 or not figures["v2_release_vin"] > 0:
        raise MeasureError(f"regulator draws {figures['i_reg_na']:g} nA and refreshes at "
                           f"{figures['v2_release_vin']:g} Vin")
    return {"lower_v": figures["v_lo_v"], "upper_v": figures["v_hi_v"], "regulator_a": figures["i_reg_na"] * 1e-9,
            "refresh_ratio": figures["v2_release_vin"]}


def held_figures(vectors, hold, release, refresh_ratio):
    """Input current, v2's running level and fall while the ring is held, and the cycles that bring v2 back.

    v2's fall is taken as the mean rate from its running level, when the ring stops, to the refresh level,
    so that the model's refresh interval is the run's, and the input current is averaged over that interval.
    A refresh burst is taken to run from v2 rising back through the refresh level after the release until v2
    regains its running level, as the model has it. The regulator's own hold output must release within
    REFRESH_AGREEMENT of the block bench's ratio.
    """
    time, clock, v2 = raw.vector(vectors, "time"), raw.vector(vectors, "osc"), raw.vector(vectors, "v2")
    level = 0.5 * (clock.min() + clock.max())
    rising = cycles.crossings(time, clock, level, 1)
    edges = numpy.sort(numpy.concatenate((rising, cycles.crossings(time, clock, level, -1))))
    before = rising[rising < hold]
    if len(before) < RUNNING_CYCLES + 1:
        raise MeasureError(f"{len(before)} clock edges before the hold at {hold:g} s")
    v2_v = cycles.mean(time, v2, before[-RUNNING_CYCLES - 1], before[-1])
    period = (before[-1] - before[-RUNNING_CYCLES - 1]) / RUNNING_CYCLES

    late = edges[(edges > hold) & (edges < release)]
    if len(late) and late[-1] > hold + 2 * period:
        raise MeasureError(f"the ring still runs at {late[-1]:g} s, held from {hold:g} s")
    stopped = late[-1] if len(late) else hold
    vin = -cycles.mean(time, raw.vector(vectors, "vpd_pin"), stopped, release)
    refresh_v = refresh_ratio * vin
    hold_output = raw.vector(vectors, "reg_hold")
    own = cycles.crossings(time, hold_output, -0.5 * vin, 1)
    own = own[(own > stopped) & (own < release)]
    own_ratio = float(numpy.interp(own[0], time, v2) / vin) if len(own) else math.nan
    if not abs(own_ratio - refresh_ratio) <= REFRESH_AGREEMENT:
        raise MeasureError(f"the regulator in the held run releases at {own_ratio:.3f} Vin, the block bench "
                           f"gives {refresh_ratio:.3f} Vin")
    if not v2_v > refresh_v:
        raise MeasureError(f"v2 runs at {v2_v:g} V, not above the refresh level {refresh_v:g} V")
    fallen = cycles.crossings(time, v2, refresh_v, -1)
    fallen = fallen[(fallen > stopped) & (fallen < release)]
    if len(fallen) == 0:
        raise MeasureError(f"v2 does not fall to the refresh level {refresh_v:g} V in the hold")
    if fallen[0] - stopped < 2 * HELD_SETTLE:
        raise MeasureError(f"v2 falls to the refresh level {fallen[0] - stopped:g} s after the ring stops")
    held_a = -cycles.mean(time, raw.vector(vectors, "vpin#branch"), stopped + HELD_SETTLE, fallen[0])
    if not held_a > 0:
        raise MeasureError(f"the held drive side draws {held_a:g} A from the input")

    recovered = cycles.crossings(time, v2, refresh_v, 1)
    recovered = recovered[recovered > release]
    if len(recovered) == 0:
        raise MeasureError(f"v2 does not rise back to the refresh level {refresh_v:g} V after the release")
    regained = cycles.crossings(time, v2, v2_v, 1)
    regained = regained[regained > recovered[0]]
    if len(regained) == 0:
        raise MeasureError(f"v2 does not regain its running level {v2_v:g} V after the release")
    return {"held_a": held_a, "v2_v": v2_v, "v2_decay_v_per_s": float((v2_v - refresh_v) / (fallen[0] - stopped)),
            "refresh_cycles": float((regained[0] - recovered[0]) / period), "held_vin": vin,
            "held_s": float(fallen[0] - stopped), "own_refresh_ratio": own_ratio}


def core_capacitance(cells_text, unit_f):
    """Flying capacitance of one stage (both branches) and the top plates' parasitic share Cp / Cfly.

    Units are the MIM devices between each top and bottom plate of pump_core; wire capacitance between the
    two plates adds to Cfly, and every other capacitor on a top plate counts as Cp. A schematic core has no
    wire capacitors, so its share is zero. Junctions of the switches on the top plates are left out.
    """
    subcircuits, _ = netlist.parse(cells_text)
    if "pump_core" not in subcircuits:
        raise MeasureError("the netlist has no pump_core")
    _, lines = subcircuits["pump_core"]
    flying, parasitic = {plate: 0.0 for plate in PLATES}, {plate: 0.0 for plate in PLATES}
    for words in lines:
        name = words[0].lower()
        if name.startswith("x") and any("cap_mim_m3_1" in word for word in words):
            nodes = tuple(word.lower() for word in words[1:3])
            for top, bottom in PLATES.items():
                if set(nodes) == {top, bottom}:
                    flying[top] += unit_f
        elif name.startswith("c") and len(words) >= 4:
            nodes, value = [word.lower() for word in words[1:3]], _value(words[3])
            for top, bottom in PLATES.items():
                if top in nodes:
                    other = nodes[1] if nodes[0] == top else nodes[0]
                    if other == bottom:
                        flying[top] += value
                    else:
                        parasitic[top] += value
    units = [flying[top] for top in PLATES]
    if min(units) <= 0:
        raise MeasureError(f"a flying capacitor of pump_core has no MIM unit: {flying}")
    return (BRANCHES * sum(units) / len(units),
            sum(parasitic[top] / flying[top] for top in PLATES) / len(PLATES))


def clock_frequency(vectors, count=5):
    start, end = cycles.last_cycles(raw.vector(vectors, "time"), raw.vector(vectors, "osc"), count)
    return count / (end - start)


def drive_figures(vectors, count=report.CYCLES):
    """Clock, phase timing, levels and input current of the drive side, over its last cycles."""
    time = raw.vector(vectors, "time")
    window = cycles.last_cycles(time, raw.vector(vectors, "osc"), count)
    plate = raw.vector(vectors, "dp1")
    figures = {"clock_hz": count / (window[1] - window[0]),
               "vin": -cycles.mean(time, raw.vector(vectors, "vpd_pin"), *window),
               "v2": cycles.mean(time, raw.vector(vectors, "v2"), *window),
               "vaux": cycles.mean(time, raw.vector(vectors, "vaux"), *window),
               "overhead_a": -cycles.mean(time, raw.vector(vectors, "vpin#branch"), *window)}
    for name, node in (("p2", "dp2"), ("q1", "dq1"), ("q2", "dq2")):
        figures[f"{name}_rise"], figures[f"{name}_fall"] = cycles.phase_timing(
            time, plate, raw.vector(vectors, node), PHASE_CYCLES)
    figures["p1_rise"], figures["p1_fall"] = cycles.phase_timing(time, plate, plate, PHASE_CYCLES)
    lifted = raw.vector(vectors, "lq1")
    inside = (time >= window[0]) & (time <= window[1])
    figures["lift"] = float(numpy.percentile(lifted[inside], 98))
    vaux = raw.vector(vectors, "vaux")
    rising = cycles.crossings(time, vaux, START_SHARE * figures["vaux"], 1)
    if len(rising) == 0:
        raise MeasureError(f"vaux never passes {START_SHARE:g} of its final level")
    figures["start_delay_s"] = float(rising[0])
    if not figures["overhead_a"] > 0:
        raise MeasureError(f"the drive side draws {figures['overhead_a']:g} A from the input")
    return figures


def core_parameters(drive, load):
    """Parameters of the core deck: the drive side's clock, timing and levels, and the run's length."""
    period = 1.0 / drive["clock_hz"]
    names = ("p1_rise", "p1_fall", "p2_rise", "p2_fall", "q1_rise", "q1_fall", "q2_rise", "q2_fall")
    lines = [f".param freq={drive['clock_hz']:.6g} load={load:g}",
             f".param v2_level={drive['v2']:.6g} vaux_level={drive['vaux']:.6g} lift_level={drive['lift']:.6g}",
             ".param " + " ".join(f"{name}={drive[name]:.6g}" for name in names),
             f".csparam stop_time={(CORE_SETTLE + CORE_AVERAGE + 0.05) * period:.6g}"]
    return "\n".join(lines) + "\n"


def core_window(clock_hz):
    """The averaging window, after CORE_SETTLE cycles."""
    period = 1.0 / clock_hz
    return CORE_SETTLE * period, (CORE_SETTLE + CORE_AVERAGE) * period


def core_fit(vectors, window, load, clock_hz, flying_f, parasitic_ratio):
    """Ladder figures at the load: Req from Vout = 3 (Vin k - Req (I + Igate)), then Rsw, the plate
    parasitics from the input current beyond 3 (I + Igate), and sum(C) from LC2's draw."""
    time = raw.vector(vectors, "time")
    vout = cycles.mean(time, raw.vector(vectors, "vout"), *window)
    vin = -cycles.mean(time, raw.vector(vectors, "vpd"), *window)
    gate = cycles.mean(time, raw.vector(vectors, "vdrv#branch"), *window)
    drawn = cycles.mean(time, raw.vector(vectors, "vin#branch"), *window)
    if not (vout > 0 and vin > 0 and gate > -IDLE_LC2 and drawn > 0):
        raise MeasureError(f"core run: vout {vout:g} V, vin {vin:g} V, LC2 {gate:g} A, input {drawn:g} A")
    gate = max(gate, 0.0)
    share = 1.0 / (1.0 + parasitic_ratio)
    resistance = (converter.STAGES * vin * share - vout) / (converter.STAGES * (load + gate))
    charge = 1.0 / (clock_hz * flying_f)
    if resistance < charge:
        raise MeasureError(f"core run gives Req = {resistance:g} Ohm, below 1 / (f Cfly) = {charge:g} Ohm")
    plate = (drawn - converter.STAGES * (load + gate)) / (clock_hz * vin)
    if plate < 0:
        raise MeasureError(f"core run draws {drawn:g} A, less than three times its output {load + gate:g} A")
    return {"vout": vout, "vin": vin, "req_ohm": resistance, "switch_ohm": resistance - charge, "plate_f": plate,
            "gate_f": gate / (converter.GATE_EDGES * 0.5 * clock_hz * vout)}


def unit_capacitance(vectors):
    """Capacitance of the bench's lone MIM unit, charged by 1 nA."""
    time, volts = raw.vector(vectors, "time"), raw.vector(vectors, "unit")
    slope = numpy.polyfit(time, volts, 1)[0]
    if not slope > 0:
        raise MeasureError(f"the MIM unit does not charge (slope {slope:g} V/s)")
    return 1e-9 / slope


def vout_error_mv(model_v, transistor_v):
    """Distance between model and transistors, in mV, whichever is higher."""
    return 1e3 * abs(model_v - transistor_v)


def drive_stop(vdd, clock_hz):
    """Length of the drive run: its base length, or longer where the clock leaves too few cycles to average."""
    return max(DRIVE_STOP[vdd > LOW_INPUT + 0.05], DRIVE_SETTLE + (report.CYCLES + 1) / clock_hz)


def corner_parameters(folder, header, cells, vdd, load=LOAD):
    """The model's parameters from the clock, drive-side and core block runs at the bench's corner and input."""
    other = LOW_INPUT if vdd > LOW_INPUT + 0.05 else REFERENCE_INPUT
    second = clock_frequency(_simulate(folder, "clock_other.sp", _deck(CLOCK_DECK, header, cells, other),
                                       "clock.raw"))
    here = clock_frequency(_simulate(folder, "clock.sp", _deck(CLOCK_DECK, header, cells), "clock.raw"))
    stop = f".csparam drive_stop={drive_stop(vdd, here):g}\n"
    drive = drive_figures(_simulate(folder, "drive.sp", _deck(DRIVE_DECK, header, cells, ahead=stop), "drive.raw"))
    exponent = numpy.log(drive["clock_hz"] / second) / numpy.log(drive["vin"] / other)

    core = _simulate(folder, "core.sp", _deck(CORE_DECK, header, cells, ahead=core_parameters(drive, load)),
                     "core.raw")
    flying_f, parasitic_ratio = core_capacitance(cells.read_text(), unit_capacitance(core))
    fit = core_fit(core, core_window(drive["clock_hz"]), load, drive["clock_hz"], flying_f, parasitic_ratio)
    parameters = converter.Parameters(
        reference_vin=drive["vin"], clock_hz=drive["clock_hz"], clock_exponent=float(exponent), flying_f=flying_f,
        parasitic_ratio=parasitic_ratio, switch_ohm=fit["switch_ohm"], gate_f=fit["gate_f"],
        plate_f=fit["plate_f"], overhead_a=drive["overhead_a"], start_delay_s=drive["start_delay_s"])
    return parameters, drive, fit


def start_parameters(folder, header, cells, parameters, drive):
    """The cold-start switches' Req, from a core run whose LC2 is fed from gnd, so that its keys stay low."""
    text = _deck(CORE_DECK, header, cells, ahead=core_parameters(drive, START_LOAD))
    if text.count(LC2_FROM_VOUT) != 1:
        raise MeasureError(f"{CORE_DECK}: no single '{LC2_FROM_VOUT}' line to feed LC2 from gnd")
    core = _simulate(folder, "core_start.sp", text.replace(LC2_FROM_VOUT, LC2_FROM_GND), "core.raw")
    fit = core_fit(core, core_window(drive["clock_hz"]), START_LOAD, drive["clock_hz"], parameters.flying_f,
                   parameters.parasitic_ratio)
    return converter.at_corner(parameters, start_switch_ohm=fit["switch_ohm"]), fit


def block_deck(path, header, cells):
    """A block bench with the bench's header and cells in place of its own cell includes."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in Path(path).read_text().splitlines() if not CELL_INCLUDE.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *lines[1:], ""])


def held_times(clock_hz):
    """Hold, release and stop of the held run."""
    hold = DRIVE_SETTLE + SETTLE_CYCLES / clock_hz
    return hold, hold + HELD_TIME, hold + HELD_TIME + REFRESH_TIME


def regulated_parameters(folder, header, cells, clock_hz):
    """The regulated mode's parameters from the regulator block bench and a held run of the drive side."""
    name = "regulator.sp"
    (folder / name).write_text(block_deck(REGULATOR_DECK, header, cells))
    deck.run(folder, name)
    regulated = regulator_parameters((folder / "regulator.log").read_text(errors="replace"))

    hold, release, stop = held_times(clock_hz)
    ahead = f".param t_hold={hold:g} t_release={release:g}\n.csparam held_stop={stop:g}\n"
    held = held_figures(_simulate(folder, "held.sp", _deck(HELD_DECK, header, cells, ahead=ahead), "held.raw"),
                        hold, release, regulated["refresh_ratio"])
    regulated.update({name: held[name] for name in ("held_a", "v2_v", "v2_decay_v_per_s", "refresh_cycles")})
    return regulated, held


def regulated_point(parameters, source_v, load=REGULATED_LOAD):
    """The regulated mode at a light load on the bench's source: input, running share, refresh interval and
    efficiency."""
    vin = converter.source_operating_point(parameters, source_v, SOURCE_OHM, load, converter.regulated_input_current)
    return {"regulated_vin_v": vin, "running_share_0u25": converter.burst_duty(parameters, vin, load),
            "refresh_interval_us": converter.refresh_interval(parameters, vin) * 1e6,
            "regulated_efficiency_0u25_pct": 100 * converter.regulated_efficiency(parameters, vin, load)}


def main(arguments):
    if not set(arguments) <= {"--start", "--regulated"} or len(set(arguments)) != len(arguments):
        raise MeasureError("usage: python3 -m measure.model_bench [--start] [--regulated]")
    folder = deck.environment("SIGNOFF_DIR")
    header, cells = deck.environment("SIGNOFF_HEADER"), deck.environment("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set to the input voltage")
    start = "--start" in arguments
    low_input = vdd < LOW_INPUT + 0.05
    parameters, drive, fit = corner_parameters(folder, header, cells, vdd, START_LOAD if low_input else LOAD)
    figures = {}

    if start:
        parameters, cold = start_parameters(folder, header, cells, parameters, drive)
        figures["start_delay_us"] = parameters.start_delay_s * 1e6
        figures["start_req_kohm"] = cold["req_ohm"] / 1e3
        for threshold, load_ohm in ((0.7, 10e6), (0.6, 10e6)):
            found = converter.cold_start(parameters, drive["vin"], load_ohm, START_LOAD_F, threshold)
            if found is None:
                print(f"* the model does not pass {threshold} V within 2 ms")
            else:
                figures[f"t_{str(threshold).replace('.', 'v')}_us"] = found * 1e6

    if "--regulated" in arguments:
        regulated, held = regulated_parameters(folder, header, cells, drive["clock_hz"])
        parameters = converter.at_corner(parameters, **regulated)
        figures.update({"lower_v": parameters.lower_v, "upper_v": parameters.upper_v,
                        "regulator_na": parameters.regulator_a * 1e9, "refresh_ratio": parameters.refresh_ratio,
                        "held_na": parameters.held_a * 1e9, "v2_v": parameters.v2_v,
                        "v2_decay_v_per_ms": parameters.v2_decay_v_per_s * 1e-3,
                        "refresh_cycles": parameters.refresh_cycles, "held_vin_v": held["held_vin"],
                        "held_us": held["held_s"] * 1e6, "held_refresh_ratio": held["own_refresh_ratio"]})

    (folder / "model_parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")
    if "--regulated" in arguments:
        figures.update(regulated_point(parameters, vdd))
    if low_input:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    vin = converter.source_operating_point(parameters, vdd, SOURCE_OHM, LOAD)
    model_v = converter.output_voltage(parameters, vin, LOAD)
    figures.update({"vout_v": model_v, "efficiency_pct": 100 * converter.efficiency(parameters, vin, LOAD),
                    "vin_v": vin, "f_khz": converter.clock(parameters, vin) / 1e3,
                    "ratio": converter.ratio(parameters), "core_vout_v": fit["vout"], "req_kohm": fit["req_ohm"] / 1e3,
                    "switch_kohm": parameters.switch_ohm / 1e3, "flying_pf": parameters.flying_f * 1e12,
                    "overhead_uw": drive["overhead_a"] * drive["vin"] * 1e6})

    if not start:
        steady = report.steady(_simulate(folder, "steady.sp", _deck(STEADY_DECK, header, cells), "steady.raw"),
                               switches=[])
        for name in ("vout_v", "efficiency_pct"):
            if isinstance(steady[name], Exception):
                raise MeasureError(f"transistor steady run: {steady[name]}")
        figures.update({"transistor_vout_v": steady["vout_v"], "transistor_efficiency_pct": steady["efficiency_pct"],
                        "vout_error_mv": vout_error_mv(model_v, steady["vout_v"])})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _main(arguments):
    try:
        main(arguments)
    except converter.ModelError as error:
        raise MeasureError(f"model: {error}") from None


if __name__ == "__main__":
    command(_main)
