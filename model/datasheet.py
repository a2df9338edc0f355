"""Curves and tables of the datasheet, from the model's parameter runs and the transistor runs of make datasheet.

    python3 -m model.datasheet BUILD_FOLDER DOC_FOLDER [--regulated]

BUILD_FOLDER holds model/CORNER_VIN/ (make model) and datasheet/ (make datasheet). The newest run of the
regulated bench at tt found anywhere under it gives the regulated transistor point. --regulated draws only
the regulated figure and its tables, which need no more than make model's run at tt and Vin 0.40 V. Both
write DOC_FOLDER/regulated_model.md, the model's regulated figures at every corner that has them.
"""

import json
import math
import re
from pathlib import Path

from measure import MeasureError, command, cycles, model_bench, raw, report
from model import converter

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURE = {"tt": 27.0, "slow_cold": 0.0, "fast_hot": 70.0}
IRRADIANCE = (0.6, 1.22, 2.43)
LOAD_STEP = 0.05e-6
# the model is fitted at 0.30 and 0.40 V, and the ring is not characterised below 0.25 V
LOWEST_INPUT = 0.25
FULL_LIGHT = 2.43
START_LOAD_OHM = {"full_light": 1e6, "cold_start": 10e6}
START_LOAD_F = 50e-12
START_LEVEL = {"full_light": 0.9, "cold_start": 0.7}
LOW_INPUT = 0.30
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# 0.05 to 2 uA in 24 equal steps on a log axis
REGULATED_LOADS = tuple(0.05e-6 * 40 ** (step / 24) for step in range(25))
REGULATED_LOAD = 0.25e-6
REGULATED_FIGURE = "efficiency_0u25_pct"
BENCH_SOURCE_V = 0.40
BENCH_SOURCE_OHM = 1e3
REGULATED_TABLE = "regulated_model.md"
COLORS = ("tab:blue", "tab:orange", "tab:green")


# inputs

def _one(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise MeasureError(f"{folder}/{pattern}: {len(found)} files, one expected")
    return found[0]


def parameters(build, corner, vin):
    path = _one(build, f"model/{corner}_{vin}/spec/*/*/model_parameters.json")
    try:
        return converter.Parameters(**json.loads(path.read_text()))
    except (ValueError, TypeError, converter.ModelError) as error:
        raise MeasureError(f"{path}: {error}") from None


def regulated_models(build):
    """Each corner's parameters at Vin 0.40 V, or why the corner has no regulated figures."""
    models = {}
    for corner in CORNERS:
        if not any(Path(build).glob(f"model/{corner}_0.4/spec/*/*/model_parameters.json")):
            models[corner] = "not run"
            continue
        models[corner] = parameters(build, corner, "0.4")
        try:
            converter.check_regulated(models[corner])
        except converter.ModelError as error:
            models[corner] = f"no regulated figures ({error})"
    return models


def printed_figures(folder):
    """The 'name = number' lines that a run's post script printed."""
    figures = {}
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasureError(f"{folder}: no post.log")
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: unparsed figure line '{line.strip()}'") from None
    return figures


def transistor_points(build):
    """(irradiance, load in A, figures) of each light run at tt."""
    points = []
    for folder in sorted(Path(build).glob("datasheet/light_*")):
        _, irradiance, load = folder.name.split("_")
        run = _one(folder, "spec/light/*/light.raw").parent
        points.append((float(irradiance), float(load.rstrip("u")) * 1e-6, printed_figures(run)))
    if not points:
        raise MeasureError(f"{build}/datasheet: no light run")
    return points


def transistor_raw(build, bench):
    return raw.read(_one(build, f"datasheet/*/spec/{bench}/*/{bench}.raw"))


def regulated_run(build):
    """(efficiency in %, run folder) of the newest regulated bench run at tt under build; None if there is
    none. A run whose figure was not measured gives nan."""
    logs = sorted(Path(build).glob("**/spec/regulated/tt*/post.log"), key=lambda log: log.stat().st_mtime)
    if not logs:
        return None
    figures = printed_figures(logs[-1].parent)
    return figures.get(REGULATED_FIGURE, math.nan), logs[-1].parent


# model curves

def load_curve(model, irradiance, temperature):
    """(load, Vin, Vout, efficiency) from LOAD_STEP up to the last load with an operating point at an input of
    at least LOWEST_INPUT and a positive output."""
    rows = []
    load = LOAD_STEP
    while True:
        try:
            vin = converter.photodiode_operating_point(model, irradiance, temperature, load)
        except converter.ModelError:
            return rows
        vout = converter.output_voltage(model, vin, load)
        if vin < LOWEST_INPUT or vout <= 0:
            return rows
        rows.append((load, vin, vout, converter.efficiency(model, vin, load)))
        load += LOAD_STEP


MODES = {
    "free-running": (converter.photodiode_operating_point, converter.output_voltage, converter.efficiency),
    "regulated": (converter.regulated_operating_point, converter.regulated_output_voltage,
                  converter.regulated_efficiency),
}


def mode_curve(model, irradiance, temperature, mode, loads=REGULATED_LOADS):
    """(load, Vin, Vout, efficiency) in one mode at each load, up to the last with an operating point at an input
    of at least LOWEST_INPUT and a positive output."""
    operating_point, output, efficiency = MODES[mode]
    rows = []
    for load in loads:
        try:
            vin = operating_point(model, irradiance, temperature, load)
        except converter.ModelError:
            return rows
        vout = output(model, vin, load)
        if vin < LOWEST_INPUT or vout <= 0:
            return rows
        rows.append((load, vin, vout, efficiency(model, vin, load)))
    return rows


def regulated_cells(model, irradiance, temperature, load):
    """Held input, Vin, running share and efficiency in the regulated mode, and the free-running efficiency."""
    held = converter.held_input_voltage(model, irradiance, temperature)
    cells = [f"{held:.3f}"]
    try:
        vin = converter.regulated_operating_point(model, irradiance, temperature, load)
        cells += [f"{vin:.3f}", f"{converter.burst_duty(model, vin, load):.3f}",
                  f"{100 * converter.regulated_efficiency(model, vin, load):.1f}"]
    except converter.ModelError:
        cells += ["collapsed"] * 3
    try:
        vin = converter.photodiode_operating_point(model, irradiance, temperature, load)
        cells.append(f"{100 * converter.efficiency(model, vin, load):.1f}")
    except converter.ModelError:
        cells.append("collapsed")
    return cells


def bench_point(model):
    """Input, running share and efficiency in the regulated mode at 0.25 uA on the regulated bench's source."""
    point = model_bench.regulated_point(model, BENCH_SOURCE_V, REGULATED_LOAD)
    return (point["regulated_vin_v"], point["running_share_0u25"], point["regulated_efficiency_0u25_pct"] / 100)


def regulated_table(models):
    """The generated table of the model's regulated figures at each corner, as Markdown."""
    lines = ["# Regulated mode in the model", "",
             "Generated by `python3 -m model.datasheet BUILD_FOLDER doc --regulated` (also run by `make datasheet`) "
             "from the model_regulated runs of `make model` at Vin 0.40 V. Do not edit it by hand.", "",
             "The band is the regulator block bench's lower and upper threshold, and the held current is what the "
             "input gives the drive side and the regulator while the ring is held. The running share and the "
             f"efficiency are the model's at {1e6 * REGULATED_LOAD:g} uA on {BENCH_SOURCE_V:.2f} V through "
             f"{BENCH_SOURCE_OHM / 1e3:g} kOhm, the source of the regulated bench.", "",
             "| corner | band (V) | regulator current (nA) | held current (nA) | refresh at v2 / Vin "
             "| running share | efficiency at 0.25 uA (%) |",
             "|---|---|---|---|---|---|---|"]
    for corner, model in models.items():
        if isinstance(model, str):
            lines.append(f"| {corner} | " + " | ".join([model] + ["-"] * 5) + " |")
            continue
        try:
            _, share, efficiency = bench_point(model)
            point = [f"{share:.3f}", f"{100 * efficiency:.1f}"]
        except converter.ModelError:
            point = ["collapsed"] * 2
        lines.append(f"| {corner} | {model.lower_v:.3f} to {model.upper_v:.3f} | {1e9 * model.regulator_a:.1f} | "
                     f"{1e9 * model.held_a:.1f} | {model.refresh_ratio:.2f} | " + " | ".join(point) + " |")
    return "\n".join(lines) + "\n"


# transistor figures

def ripple(vectors):
    """Peak-to-peak vout over the last 50 cycles."""
    window = report._window(vectors)
    return cycles.peak_to_peak(raw.vector(vectors, "time"), raw.vector(vectors, "vout"), *window)


def start_energy(vectors, level):
    """Energy drawn at the input pin until vout first passes level."""
    time = raw.vector(vectors, "time")
    found = cycles.crossings(time, raw.vector(vectors, "vout"), level, 1)
    if len(found) == 0:
        raise MeasureError(f"vout never passes {level} V")
    power = raw.vector(vectors, "vpd") * raw.vector(vectors, "vpin#branch")
    return cycles.energy(time, power, time[0], found[0])


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_load(path, curves, points):
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.5, 5.0), sharex=True)
    for irradiance, color in zip(IRRADIANCE, ("tab:blue", "tab:orange", "tab:green")):
        rows = curves[irradiance]
        label = f"{irradiance:g} mW/cm2"
        upper.plot([1e6 * row[0] for row in rows], [row[2] for row in rows], color=color, label=label)
        lower.plot([1e6 * row[0] for row in rows], [100 * row[3] for row in rows], color=color)
        measured = [(load, figures) for light, load, figures in points if light == irradiance]
        upper.plot([1e6 * load for load, figures in measured], [figures.get("vout_v", math.nan) for _, figures in measured],
                   "o", color=color)
        lower.plot([1e6 * load for load, figures in measured],
                   [figures.get("efficiency_pct", math.nan) for _, figures in measured], "o", color=color)
    upper.axhline(1.0, color="grey", linewidth=0.8)
    upper.set_ylabel("Vout (V)")
    lower.set_ylabel("efficiency (%)")
    lower.set_xlabel("load (uA)")
    upper.set_title("tt: model (lines) and schematic with extracted core (dots)", fontsize=9)
    upper.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_regulated(path, curves, points, bench):
    """curves maps (irradiance, mode) to mode_curve rows; points are the free-running light runs;
    bench is (transistor %, model %) at 0.25 uA on the bench's source, or None."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    for irradiance, color in zip(IRRADIANCE, COLORS):
        for mode, style in (("regulated", "-"), ("free-running", "--")):
            rows = curves[irradiance, mode]
            axes.plot([1e6 * row[0] for row in rows], [100 * row[3] for row in rows], style, color=color,
                      label=f"{irradiance:g} mW/cm2" if mode == "regulated" else None)
        measured = [(load, figures["efficiency_pct"]) for light, load, figures in points
                    if light == irradiance and "efficiency_pct" in figures
                    and REGULATED_LOADS[0] <= load <= REGULATED_LOADS[-1]]
        axes.plot([1e6 * load for load, _ in measured], [value for _, value in measured], "o", color=color,
                  fillstyle="none")
    if bench is not None:
        axes.plot([1e6 * REGULATED_LOAD], [bench[0]], "*", color="black", markersize=10,
                  label="regulated, transistors, Vin 0.40 V")
        axes.plot([1e6 * REGULATED_LOAD], [bench[1]], "x", color="black", label="regulated, model, Vin 0.40 V")
    axes.set_xscale("log")
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("tt: regulated (solid) and free-running (dashed) model", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def draw_regulated(path, model, points, run):
    """Draw the regulated efficiency curves at tt and return their caption; run is regulated_run's answer."""
    try:
        converter.check_regulated(model)
    except converter.ModelError as error:
        raise MeasureError(f"{path.name} not drawn: {error}") from None
    curves = {(irradiance, mode): mode_curve(model, irradiance, TEMPERATURE["tt"], mode)
              for irradiance in IRRADIANCE for mode in MODES}
    lines = ["Efficiency against load under the photodiode at tt, from the model: regulated (solid) and "
             "free-running (dashed)."]
    if points:
        lines.append("Open dots: free-running light runs at tt (light bench).")
    else:
        lines.append("No free-running light run was found, so the curves carry no free-running transistor dots.")
    bench = None
    if run is None:
        lines.append("No regulated bench run at tt was found under the build folder, so the regulated transistor "
                     "point is left out.")
    elif math.isnan(run[0]):
        lines.append(f"The regulated bench run in {run[1]} printed no {REGULATED_FIGURE}, so its point is left out.")
    else:
        bench = (run[0], 100 * bench_point(model)[2])
        lines.append(f"Star: the regulated bench at 0.25 uA on Vin 0.40 V through 1 kOhm, {run[0]:.1f} % ({run[1]}); "
                     f"cross: the model there, {bench[1]:.1f} %.")
    plot_regulated(path, curves, points, bench)
    return "\n".join(lines)


def plot_start(path, traces):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axes, (title, (transistor, model, level)) in zip(panels, traces.items()):
        axes.plot(1e6 * transistor[0], transistor[1], label="transistors")
        axes.plot([1e6 * time for time, _ in model], [vout for _, vout in model], "--", label="model")
        axes.axhline(level, color="grey", linewidth=0.8)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Vout (V)")
    panels[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_ripple(path, vectors):
    pyplot = _pyplot()
    time, vout = raw.vector(vectors, "time"), raw.vector(vectors, "vout")
    start, end = cycles.last_cycles(time, raw.vector(vectors, report.CLOCK), 4)
    inside = (time >= start) & (time <= end)
    figure, axes = pyplot.subplots(figsize=(5.5, 2.6))
    axes.plot(1e6 * (time[inside] - start), 1e3 * vout[inside])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("Vout (mV)")
    axes.set_title("tt, Vin 0.40 V, 2 uA: four clock cycles", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# tables

def _row(cells):
    print("| " + " | ".join(cells) + " |")


def regulated_section(build, doc, models, points):
    """The regulated figure, and its table under the photodiode and on the bench's source, at tt; and the
    generated table of every corner's regulated figures."""
    model = models["tt"]
    if isinstance(model, str):
        raise MeasureError(f"no regulated model at tt: {model}")
    (doc / REGULATED_TABLE).write_text(regulated_table(models))
    print("Regulated mode at tt and 0.25 uA under the photodiode (model)")
    caption = draw_regulated(doc / "regulated_efficiency.png", model, points, regulated_run(build))
    _row(["irradiance (mW/cm2)", "held input (V)", "Vin (V)", "running share", "efficiency (%)",
          "free-running efficiency (%)"])
    for irradiance in IRRADIANCE:
        _row([f"{irradiance:g}"] + regulated_cells(model, irradiance, TEMPERATURE["tt"], REGULATED_LOAD))

    print(f"\nRegulated mode at tt and 0.25 uA on {BENCH_SOURCE_V:.2f} V through "
          f"{BENCH_SOURCE_OHM / 1e3:g} kOhm (model)")
    _row(["Vin (V)", "Vout (V)", "running share", "refresh interval (us)", "efficiency (%)",
          "free-running efficiency (%)"])
    vin = converter.source_operating_point(model, BENCH_SOURCE_V, BENCH_SOURCE_OHM, REGULATED_LOAD,
                                           converter.regulated_input_current)
    free = converter.source_operating_point(model, BENCH_SOURCE_V, BENCH_SOURCE_OHM, REGULATED_LOAD)
    _row([f"{vin:.3f}", f"{converter.regulated_output_voltage(model, vin, REGULATED_LOAD):.3f}",
          f"{converter.burst_duty(model, vin, REGULATED_LOAD):.3f}",
          f"{1e6 * converter.refresh_interval(model, vin):.1f}",
          f"{100 * converter.regulated_efficiency(model, vin, REGULATED_LOAD):.1f}",
          f"{100 * converter.efficiency(model, free, REGULATED_LOAD):.1f}"])
    print(caption)


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[2:] not in ([], ["--regulated"]):
        raise MeasureError("usage: python3 -m model.datasheet BUILD_FOLDER DOC_FOLDER [--regulated]")
    build, doc = Path(arguments[0]), Path(arguments[1])
    if arguments[2:]:
        points = transistor_points(build) if any(build.glob("datasheet/light_*")) else []
        doc.mkdir(parents=True, exist_ok=True)
        regulated_section(build, doc, regulated_models(build), points)
        return
    models = {corner: parameters(build, corner, "0.4") for corner in CORNERS}
    low_models = {corner: parameters(build, corner, "0.3") for corner in CORNERS}
    points = transistor_points(build)

    print("Model against load under the photodiode: largest load with an operating point, and its input")
    _row(["irradiance (mW/cm2)"] + [f"{corner} load (uA), Vin (V), efficiency (%)" for corner in CORNERS])
    curves = {}
    for irradiance in IRRADIANCE:
        cells = [f"{irradiance:g}"]
        for corner in CORNERS:
            rows = load_curve(models[corner], irradiance, TEMPERATURE[corner])
            if corner == "tt":
                curves[irradiance] = rows
            cells.append("none" if not rows else f"{1e6 * rows[-1][0]:.2f}, {rows[-1][1]:.3f}, {100 * rows[-1][3]:.1f}")
        _row(cells)

    print("\nTransistor points at tt against the model")
    _row(["irradiance (mW/cm2)", "load (uA)", "Vin (V)", "Vout (V)", "efficiency (%)", "model Vin (V)",
          "model Vout (V)", "model efficiency (%)"])
    for irradiance, load, figures in points:
        measured = [f"{figures[name]:.3f}" if name in figures else "not measured"
                    for name in ("vin_v", "vout_v", "efficiency_pct")]
        try:
            vin = converter.photodiode_operating_point(models["tt"], irradiance, TEMPERATURE["tt"], load)
            modelled = [f"{vin:.3f}", f"{converter.output_voltage(models['tt'], vin, load):.3f}",
                        f"{100 * converter.efficiency(models['tt'], vin, load):.1f}"]
        except converter.ModelError:
            modelled = ["collapsed"] * 3
        _row([f"{irradiance:g}", f"{1e6 * load:g}"] + measured + modelled)

    steady = transistor_raw(build, "steady")
    print(f"\nRipple at tt, Vin 0.40 V, 2 uA: {1e3 * ripple(steady):.2f} mV peak to peak over the last 50 cycles")

    traces = {}
    print("\nStart-up at tt")
    _row(["run", "threshold (V)", "transistors (us)", "model (us)", "input energy to threshold (nJ)"])
    for bench, title, model, source in (
            ("full_light", "full light, 50 pF and 1 MOhm", models["tt"],
             converter.photodiode_source(models["tt"], FULL_LIGHT, TEMPERATURE["tt"])),
            ("cold_start", "Vin 0.30 V, 50 pF and 10 MOhm", low_models["tt"], LOW_INPUT)):
        vectors = transistor_raw(build, bench)
        time, vout = raw.vector(vectors, "time"), raw.vector(vectors, "vout")
        level = START_LEVEL[bench]
        crossing = cycles.crossings(time, vout, level, 1)
        trace = converter.start_trace(model, source, START_LOAD_OHM[bench], START_LOAD_F, 1e-3)
        modelled = converter.passing_time(trace, level)
        _row([bench, f"{level:g}", f"{1e6 * crossing[0]:.0f}" if len(crossing) else "not reached",
              "not reached" if modelled is None else f"{1e6 * modelled:.0f}",
              f"{1e9 * start_energy(vectors, level):.2f}" if len(crossing) else "not reached"])
        traces[title] = ((time, vout), [row for row in trace if row[0] <= time[-1]], level)

    doc.mkdir(parents=True, exist_ok=True)
    plot_load(doc / "efficiency_load.png", curves, points)
    plot_start(doc / "start_up.png", traces)
    plot_ripple(doc / "ripple.png", steady)

    print()
    regulated_section(build, doc, regulated_models(build), points)


if __name__ == "__main__":
    command(main)
