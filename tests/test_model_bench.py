import re

import numpy
import pytest

from measure import MeasureError, cycles, model_bench
from model import converter


def square(time, period, rise, fall, low=0.0, high=1.0):
    """A phase high from rise to fall (shares of the period) in every period."""
    share = numpy.mod(time / period, 1.0)
    return numpy.where((share >= rise) & (share < fall), high, low)


TIME = numpy.linspace(0, 40e-6, 40001)
PERIOD = 4e-6


# phase timing

def test_phase_timing_known_edges():
    reference = square(TIME, PERIOD, 0.0, 0.4)
    rise, fall = cycles.phase_timing(TIME, reference, square(TIME, PERIOD, 0.15, 0.3), 5)
    assert rise == pytest.approx(0.15, abs=2e-3)
    assert fall == pytest.approx(0.30, abs=2e-3)


def test_phase_timing_of_an_inverted_phase_differs():
    reference = square(TIME, PERIOD, 0.0, 0.4) * (TIME < 35e-6)
    rise, fall = cycles.phase_timing(TIME, reference, 1.0 - square(TIME, PERIOD, 0.15, 0.3), 5)
    assert rise == pytest.approx(0.30, abs=2e-3)
    assert fall == pytest.approx(1.15, abs=2e-3)


def test_phase_timing_keeps_a_phase_just_ahead_of_its_reference():
    reference = square(TIME, PERIOD, 0.0, 0.4)
    rise, fall = cycles.phase_timing(TIME, reference, 1.0 - square(TIME, PERIOD, 0.39, 0.99), 5)
    assert rise == pytest.approx(-0.01, abs=2e-3)
    assert fall == pytest.approx(0.39, abs=2e-3)


def test_phase_timing_of_a_flat_phase_fails():
    reference = square(TIME, PERIOD, 0.0, 0.4)
    with pytest.raises(MeasureError):
        cycles.phase_timing(TIME, reference, numpy.zeros_like(TIME), 5)


# ladder fit

def core_vectors(share, resistance, gate, load, vin=0.39, extra=0.5e-6):
    """A core run that holds the ladder law, with LC2 drawing gate and the input 3 (I + Igate) + extra."""
    time = numpy.linspace(0, 40e-6, 401)
    vout = converter.STAGES * (vin * share - resistance * (load + gate))
    return {"time": time, "v(vout)": numpy.full_like(time, vout), "v(vpd)": numpy.full_like(time, -vin),
            "i(vdrv)": numpy.full_like(time, gate),
            "i(vin)": numpy.full_like(time, converter.STAGES * (load + gate) + extra)}


WINDOW = (10e-6, 40e-6)


def test_core_fit_recovers_the_ladder():
    vectors = core_vectors(0.98, 30e3, 0.1e-6, 2e-6)
    fit = model_bench.core_fit(vectors, WINDOW, 2e-6, 150e3, 300e-12, 1 / 0.98 - 1)
    assert fit["req_ohm"] == pytest.approx(30e3)
    # Rsw = Req - 1 / (f Cfly), the plate term is 0.5 uA / (f Vin), sum(C) = Igate / (f Vout)
    assert fit["switch_ohm"] == pytest.approx(30e3 - 1 / (150e3 * 300e-12))
    assert fit["plate_f"] == pytest.approx(0.5e-6 / (150e3 * 0.39))
    assert fit["gate_f"] == pytest.approx(0.1e-6 / (150e3 * fit["vout"]))


def test_core_fit_takes_the_shared_input():
    vectors = core_vectors(0.98, 30e3, 0.1e-6, 2e-6)
    plain = model_bench.core_fit(vectors, WINDOW, 2e-6, 150e3, 300e-12, 0.0)
    # with k = 1 the same Vout needs 3 x 0.39 x 0.02 / (3 x 2.1 uA) more Req
    assert plain["req_ohm"] - 30e3 == pytest.approx(0.39 * 0.02 / 2.1e-6)


def test_core_fit_below_the_charge_term_fails():
    vectors = core_vectors(0.98, 20e3, 0.1e-6, 2e-6)
    with pytest.raises(MeasureError):
        model_bench.core_fit(vectors, WINDOW, 2e-6, 150e3, 300e-12, 1 / 0.98 - 1)


def test_core_fit_drawing_less_than_three_times_fails():
    vectors = core_vectors(0.98, 30e3, 0.1e-6, 2e-6, extra=-1e-6)
    with pytest.raises(MeasureError):
        model_bench.core_fit(vectors, WINDOW, 2e-6, 150e3, 300e-12, 1 / 0.98 - 1)


def test_core_fit_without_lc2_current_fails():
    vectors = core_vectors(0.98, 30e3, 0.1e-6, 2e-6)
    del vectors["i(vdrv)"]
    with pytest.raises(MeasureError):
        model_bench.core_fit(vectors, WINDOW, 2e-6, 150e3, 300e-12, 0.0)


# unit capacitance and error

def test_unit_capacitance_from_its_charging_slope():
    time = numpy.linspace(0, 100e-6, 101)
    assert model_bench.unit_capacitance({"time": time, "v(unit)": time * 1e-9 / 1.9e-12}) == pytest.approx(1.9e-12)


def test_unit_that_does_not_charge_fails():
    time = numpy.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError):
        model_bench.unit_capacitance({"time": time, "v(unit)": numpy.zeros_like(time)})


def test_error_is_the_same_in_both_orders():
    assert model_bench.vout_error_mv(1.030, 1.003) == pytest.approx(27.0)
    assert model_bench.vout_error_mv(1.003, 1.030) == pytest.approx(27.0)


# netlist and deck text

def core_text(units=2, wire="", other=""):
    lines = [".subckt pump_core vpd gnd vout " + " ".join(PLATES)]
    for top in PLATES[::2]:
        bottom = "b" + top[1:]
        lines += [f"X{top}_{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=30 w=30" for index in range(units)]
    lines += [wire, ".ends", ".subckt other ta1 ba1", other, ".ends", ""]
    return "\n".join(lines)


PLATES = [f"{side}{branch}{stage}" for branch in "ab" for stage in "123" for side in "tb"]


def test_core_capacitance_counts_units_and_wire():
    flying, share = model_bench.core_capacitance(core_text(), 1e-12)
    assert flying == pytest.approx(4e-12)
    assert share == 0.0


def test_core_capacitance_splits_wire_by_its_other_end():
    # 0.6 pF from ta1 to gnd is Cp; 0.6 pF from ta1 to ba1 adds to Cfly; neither counts in another cell
    text = core_text(wire="Cw0 ta1 gnd 0.6p\nCw1 ba1 ta1 600f",
                     other="X0 ta1 ba1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nCw2 ta1 gnd 1p")
    flying, share = model_bench.core_capacitance(text, 1e-12)
    assert flying == pytest.approx(2 * (5 * 2e-12 + 2.6e-12) / 6)
    assert share == pytest.approx(0.6 / 2.6 / 6)


def test_core_capacitance_with_an_empty_stage_fails():
    text = core_text().replace(" ta3 ba3 sky130_fd_pr__cap_mim_m3_1", " ta3 gnd sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(MeasureError):
        model_bench.core_capacitance(text, 1e-12)


def test_core_capacitance_with_a_garbled_value_fails():
    with pytest.raises(MeasureError):
        model_bench.core_capacitance(core_text(wire="Cw0 ta1 gnd six"), 1e-12)


def test_deck_writes_out_vdd_in_expressions_only(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text("title\nvsource source 0 {-vdd}\n* vdd stays in comments\n.end\n")
    text = model_bench._deck(path, "header.spice", "cells.spice", vdd=0.3)
    assert "{-0.3}" in text
    assert "* vdd stays in comments" in text
    assert text.splitlines()[1] == ".include header.spice"


def test_drive_run_lengthens_only_for_a_slow_clock():
    assert model_bench.drive_stop(0.40, 152e3) == pytest.approx(500e-6)
    assert model_bench.drive_stop(0.30, 71e3) == pytest.approx(1.2e-3)
    assert model_bench.drive_stop(0.40, 58.7e3) == pytest.approx(120e-6 + 51 / 58.7e3)
    assert model_bench.drive_stop(0.40, 58.7e3) * 58.7e3 > 51


# regulated mode

REGULATOR_LOG = """Note: Simulation executed from .control section
v_hi_v = 1.10133
v_lo_v = 1.06587
hysteresis_mv = 35.466
i_reg_na = 13.971
v2_release_vin = 1.7114
v2_assert_vin = 1.7302
"""


def test_regulator_figures_are_read_in_their_units():
    found = model_bench.regulator_parameters(REGULATOR_LOG)
    assert found == pytest.approx({"lower_v": 1.06587, "upper_v": 1.10133, "regulator_a": 13.971e-9,
                                   "refresh_ratio": 1.7114})


@pytest.mark.parametrize("text", [
    REGULATOR_LOG.replace("i_reg_na = 13.971\n", ""),
    REGULATOR_LOG.replace("v_lo_v = 1.06587", "v_lo_v = 1.2"),
    REGULATOR_LOG.replace("13.971", "1e"),
    REGULATOR_LOG.replace("1.7114", "nan"),
    REGULATOR_LOG.replace("13.971", "-13.971"),
    ""])
def test_missing_or_garbled_regulator_figure_fails(text):
    with pytest.raises(MeasureError):
        model_bench.regulator_parameters(text)


def test_block_deck_takes_the_bench_cells(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("block bench\n.include cells/bias_current.spice\nXbias vpd 0 ibias bias_current\n")
    lines = model_bench.block_deck(path, "header.spice", "cells.spice").splitlines()
    assert lines[:3] == ["block bench", ".include header.spice", ".include cells.spice"]
    assert not any("cells/" in line for line in lines)


HOLD, RELEASE, END = 100.25e-6, 250.25e-6, 340e-6


def held_vectors(decay=1000.0, gain=0.01, stopped=True, times=(HOLD, RELEASE, END), period=5e-6, level=0.8,
                 own=0.7):
    """The drive side at 200 kHz with v2 at 0.8 V, held from HOLD to RELEASE: v2 falls at decay, the input
    draws 30 nA, and after the release v2 regains gain a cycle."""
    hold, release, end = times
    time = numpy.linspace(0, end, int(round(end / 5e-9)) + 1)
    running = (time < hold) | (time >= release) | (not stopped)
    clock = numpy.where(running, square(time, period, 0.0, 0.5, -0.4, 0.0), 0.0)
    held = numpy.clip(time - hold, 0, release - hold)
    v2 = level + 0.005 * numpy.sin(2 * numpy.pi * time / period) * (time < hold) - decay * held
    v2 = v2 + gain / period * numpy.clip(time - release, 0, None)
    current = numpy.where(running, -1e-6, -30e-9)
    return {"time": time, "v(osc)": clock, "v(v2)": v2, "v(vpd_pin)": numpy.full_like(time, -0.4),
            "i(vpin)": current, "v(reg_hold)": numpy.where(v2 > own, -0.4, 0.0)}


def test_held_figures_of_a_known_run():
    found = model_bench.held_figures(held_vectors(), HOLD, RELEASE, 1.71)
    assert found["held_a"] == pytest.approx(30e-9, rel=1e-3)
    assert found["v2_v"] == pytest.approx(0.8, abs=1e-4)
    assert found["v2_decay_v_per_s"] == pytest.approx(1000.0, rel=1e-3)
    # v2 falls to 1.71 x 0.4 V in 116 us, and a burst climbs the 116 mV back at 10 mV a cycle
    assert found["held_s"] == pytest.approx(116e-6, rel=1e-3)
    assert found["refresh_cycles"] == pytest.approx(11.6, rel=1e-2)


def test_held_figures_check_the_regulator_own_release():
    # the regulator releases at 1.75 Vin, within 0.1 of 1.71 but not of 1.98
    vectors = held_vectors()
    assert model_bench.held_figures(vectors, HOLD, RELEASE, 1.71)["own_refresh_ratio"] == pytest.approx(1.75, rel=1e-3)
    with pytest.raises(MeasureError, match="1.750 Vin"):
        model_bench.held_figures(vectors, HOLD, RELEASE, 1.98)


def test_held_figures_follow_the_decay_and_the_gain():
    found = model_bench.held_figures(held_vectors(decay=2000.0, gain=0.02), HOLD, RELEASE, 1.71)
    assert found["v2_decay_v_per_s"] == pytest.approx(2000.0, rel=1e-3)
    assert found["refresh_cycles"] == pytest.approx(5.8, rel=1e-2)


def test_held_current_ends_at_the_refresh_level():
    # below the refresh level the regulator changes its draw, which a real hold never sees
    vectors = held_vectors()
    vectors["i(vpin)"] = numpy.where((vectors["time"] > HOLD + 120e-6) & (vectors["time"] < RELEASE), -100e-9,
                                     vectors["i(vpin)"])
    assert model_bench.held_figures(vectors, HOLD, RELEASE, 1.71)["held_a"] == pytest.approx(30e-9, rel=1e-3)


@pytest.mark.parametrize("vectors, ratio", [
    (held_vectors(decay=-1000.0), 1.71),
    (held_vectors(decay=500.0), 1.71),
    (held_vectors(gain=-0.01), 1.71),
    (held_vectors(stopped=False), 1.71),
    (held_vectors(), 2.1),
    ({name: values for name, values in held_vectors().items() if name != "i(vpin)"}, 1.71),
    ({**held_vectors(), "i(vpin)": numpy.full(68001, 1e-6)}, 1.71),
    ({**held_vectors(), "v(reg_hold)": numpy.full(68001, -0.4)}, 1.71),
    (held_vectors(), 1.98)])
def test_garbled_held_run_fails(vectors, ratio):
    with pytest.raises(MeasureError):
        model_bench.held_figures(vectors, HOLD, RELEASE, ratio)


def test_held_run_settles_longer_for_a_slow_clock():
    hold, release, stop = model_bench.held_times(152e3)
    assert hold == pytest.approx(120e-6 + 20 / 152e3)
    assert hold < release < stop
    assert model_bench.held_times(60e3)[0] > hold


def test_held_run_outlasts_the_slow_cold_fall():
    # v2 at 0.725 V falls 0.41 mV/us to 1.696 x 0.4 V, as at slow_cold, which takes 114 us
    period = 1 / 170e3
    times = model_bench.held_times(170e3)
    found = model_bench.held_figures(held_vectors(decay=410.0, gain=0.01, times=times, period=period,
                                                  level=0.725, own=0.689), *times[:2], 1.696)
    assert found["held_s"] == pytest.approx(113.7e-6, rel=2e-2)
    assert found["v2_decay_v_per_s"] == pytest.approx(410.0, rel=2e-2)


def test_unknown_option_fails():
    with pytest.raises(MeasureError):
        model_bench.main(["--regulate"])


def ideal_regulated(**changes):
    # a lossless ladder with the band at 1.05 to 1.11 V, on 0.40 V through 1 kOhm
    base = dict(reference_vin=0.40, clock_hz=200e3, clock_exponent=0.0, flying_f=300e-12, parasitic_ratio=0.0,
                switch_ohm=0.0, gate_f=0.0, plate_f=0.0, overhead_a=0.0, lower_v=1.05, upper_v=1.11,
                regulator_a=0.0, held_a=0.0, v2_v=0.80, v2_decay_v_per_s=1000.0, refresh_ratio=1.7,
                refresh_cycles=2.0)
    base.update(changes)
    return converter.Parameters(**base)


def test_regulated_point_of_a_lossless_ladder():
    # 0.75 uA through 1 kOhm leaves 0.39925 V, and 1.08 V / (3 x 0.39925 V) comes out
    found = model_bench.regulated_point(ideal_regulated(), 0.40)
    assert found["regulated_vin_v"] == pytest.approx(0.39925, abs=1e-6)
    assert found["regulated_efficiency_0u25_pct"] == pytest.approx(90.17, abs=0.01)
    # v2 falls from 2 Vin to 1.7 Vin at 1 V/ms
    assert found["refresh_interval_us"] == pytest.approx(119.775, rel=1e-4)
    # the ladder gives (1.19775 - 1.08) V / 3 / 1 / (200 kHz x 300 pF) = 2.355 uA a cycle in the band
    assert found["running_share_0u25"] == pytest.approx(0.25 / 2.355, rel=1e-3)


def test_regulated_point_counts_the_regulator_and_the_held_draw():
    # a regulator as large as the load halves the efficiency
    found = model_bench.regulated_point(ideal_regulated(regulator_a=0.25e-6), 0.40)
    assert found["regulated_efficiency_0u25_pct"] == pytest.approx(45.1, abs=0.1)
    held = model_bench.regulated_point(ideal_regulated(held_a=0.1e-6), 0.40)
    share = held["running_share_0u25"]
    assert held["regulated_efficiency_0u25_pct"] == pytest.approx(
        100 * 1.08 * 0.25 / (held["regulated_vin_v"] * (0.75 + (1 - share) * 0.1)), rel=1e-4)


def test_regulated_point_without_the_regulated_figures_fails():
    model = converter.at_corner(ideal_regulated(), held_a=None)
    with pytest.raises(converter.ModelError, match="held_a"):
        model_bench.regulated_point(model, 0.40)


def test_regulator_bench_reads_the_refresh_inside_the_v2_sag():
    # the sag starts where the drive source last sits at 2 vdd; a window before it reads hold's own assertion
    text = open(model_bench.REGULATOR_DECK).read()
    drive = re.search(r"^Vdrive .*pwl\(([^)]*)\)", text, re.M)[1].split()
    points = list(zip(drive[::2], drive[1::2]))
    sag = max(model_bench._value(time) for time, level in points if level == "{2*vdd}"
              and model_bench._value(time) < 3.2e-3)
    opening = re.search(r"^let t_sag = (\S+)$", text, re.M)[1]
    assert sag == pytest.approx(3000e-6)
    assert sag < float(opening) < sag + 50e-6
    assert re.search(r"^meas tran t_refresh when v\(hold\)=\$&mid rise=1 td=\$&t_sag$", text, re.M)
    assert re.search(r"^if hold_sag_v > mid$", text, re.M)
