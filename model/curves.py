"""Model curves of pdboost from the parameters that the model bench wrote at each corner.

    python3 -m model.curves OUT_FOLDER CORNER=PARAMETERS.json ...

Writes OUT_FOLDER/model_load.png and OUT_FOLDER/model_light.png, and prints the tables of the datasheet.
"""

import json
import sys
from pathlib import Path

from model import converter

TEMPERATURE = {"tt": 27.0, "slow_cold": 0.0, "fast_hot": 70.0}
SOURCE_V, SOURCE_OHM = 0.40, 1e3
LOADS_UA = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0]
IRRADIANCE = [0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.43]
LIGHT_LOAD = 2e-6


def load(path):
    return converter.Parameters(**json.loads(Path(path).read_text()))


def against_load(parameters):
    rows = []
    for microamps in LOADS_UA:
        vin = converter.source_operating_point(parameters, SOURCE_V, SOURCE_OHM, microamps * 1e-6)
        rows.append((microamps, converter.output_voltage(parameters, vin, microamps * 1e-6),
                     100 * converter.efficiency(parameters, vin, microamps * 1e-6)))
    return rows


def against_light(parameters, temperature):
    rows = []
    for irradiance in IRRADIANCE:
        try:
            vin = converter.photodiode_operating_point(parameters, irradiance, temperature, LIGHT_LOAD)
        except converter.ModelError:
            rows.append((irradiance, None, None, None))
            continue
        rows.append((irradiance, vin, converter.output_voltage(parameters, vin, LIGHT_LOAD),
                     100 * converter.efficiency(parameters, vin, LIGHT_LOAD)))
    return rows


def _plot(path, corners, curves, xlabel, columns, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.5, 5.0), sharex=True)
    for corner in corners:
        rows = [row for row in curves[corner] if row[columns[0]] is not None]
        x = [row[0] for row in rows]
        upper.plot(x, [row[columns[0]] for row in rows], marker="o", label=corner)
        lower.plot(x, [row[columns[1]] for row in rows], marker="o", label=corner)
    upper.set_ylabel("Vout (V)")
    lower.set_ylabel("efficiency (%)")
    lower.set_xlabel(xlabel)
    upper.axhline(1.0, color="grey", linewidth=0.8)
    lower.axhline(40, color="grey", linewidth=0.8)
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(arguments):
    if len(arguments) < 2 or not all("=" in argument for argument in arguments[1:]):
        raise SystemExit("usage: python3 -m model.curves OUT_FOLDER CORNER=PARAMETERS.json ...")
    folder = Path(arguments[0])
    corners = dict(argument.split("=", 1) for argument in arguments[1:])
    parameters = {corner: load(path) for corner, path in corners.items()}
    by_load = {corner: against_load(value) for corner, value in parameters.items()}
    by_light = {corner: against_light(value, TEMPERATURE.get(corner, 27.0)) for corner, value in parameters.items()}

    print("load (uA) | " + " | ".join(f"{corner} Vout (V), efficiency (%)" for corner in parameters))
    for index, microamps in enumerate(LOADS_UA):
        print(f"{microamps:g} | " + " | ".join(f"{by_load[corner][index][1]:.3f}, {by_load[corner][index][2]:.1f}"
                                               for corner in parameters))
    print()
    print("irradiance (mW/cm2) | " + " | ".join(f"{corner} Vin (V), Vout (V), efficiency (%)" for corner in parameters))
    for index, irradiance in enumerate(IRRADIANCE):
        cells = []
        for corner in parameters:
            _, vin, vout, efficiency = by_light[corner][index]
            cells.append("no operating point" if vin is None else f"{vin:.3f}, {vout:.3f}, {efficiency:.1f}")
        print(f"{irradiance:g} | " + " | ".join(cells))

    folder.mkdir(parents=True, exist_ok=True)
    _plot(folder / "model_load.png", parameters, by_load, "load (uA)", (1, 2),
          "model: Vin 0.40 V through 1 kOhm")
    _plot(folder / "model_light.png", parameters, by_light, "irradiance (mW/cm2)", (2, 3),
          "model: photodiode model at the corner's temperature, 2 uA")


if __name__ == "__main__":
    main(sys.argv[1:])
