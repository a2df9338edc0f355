import dataclasses
import json
import math
import os

import pytest

from measure import MeasureError
from model import converter, datasheet
from model.converter import ModelError, Parameters


def parameters(**changes):
    base = dict(reference_vin=0.40, clock_hz=100e3, clock_exponent=0.0, flying_f=100e-12, parasitic_ratio=0.0,
                switch_ohm=0.0, gate_f=0.0, plate_f=0.0, overhead_a=0.0)
    base.update(changes)
    return Parameters(**base)


# steady output

def test_unloaded_output_is_three_times_the_shared_input():
    assert converter.output_voltage(parameters(parasitic_ratio=0.25), 0.40, 0.0) == pytest.approx(0.96)


def test_equivalent_resistance_adds_switch_and_charge_terms():
    # 1 / (100 kHz x 100 pF) = 100 kOhm
    assert converter.equivalent_resistance(parameters(switch_ohm=2e3), 100e3) == pytest.approx(102e3)


def test_load_drops_output_by_three_req():
    vout = converter.output_voltage(parameters(switch_ohm=2e3), 0.40, 1e-6)
    assert vout == pytest.approx(3 * (0.40 - 102e3 * 1e-6))


def test_gate_loss_formula():
    # n 1/2 f C V^2 with n = 2: 2 x 0.5 x 100 kHz x 1 pF x (1 V)^2
    assert converter.gate_power(parameters(gate_f=1e-12), 100e3, 1.0) == pytest.approx(1e-7)


def test_gate_draw_lowers_output():
    plain = converter.output_voltage(parameters(), 0.40, 1e-6)
    loaded = converter.output_voltage(parameters(gate_f=1e-12), 0.40, 1e-6)
    # Igate = f C Vout at about 0.9 V is 90 nA, and 3 x 100 kOhm x 90 nA is 27 mV
    assert plain - loaded == pytest.approx(0.026, abs=0.002)


def test_clock_follows_input_power_law():
    assert converter.clock(parameters(clock_exponent=2.0), 0.20) == pytest.approx(25e3)


# input current and efficiency

def test_ideal_ladder_draws_three_times_its_output_current():
    assert converter.input_current(parameters(), 0.40, 2e-6) == pytest.approx(6e-6)


def test_efficiency_of_ideal_ladder_is_output_over_three_vin():
    model = parameters(switch_ohm=2e3)
    vout = converter.output_voltage(model, 0.40, 1e-6)
    assert converter.efficiency(model, 0.40, 1e-6) == pytest.approx(vout / 1.2)


def test_overhead_and_plate_current_add_to_the_input():
    model = parameters(overhead_a=1e-6, plate_f=10e-12)
    # 6 uA + 100 kHz x 10 pF x 0.4 V + 1 uA
    assert converter.input_current(model, 0.40, 2e-6) == pytest.approx(7.4e-6)


def test_overhead_follows_clock_and_input():
    model = parameters(overhead_a=1e-6, clock_exponent=1.0)
    assert converter.overhead_current(model, 0.20) == pytest.approx(0.25e-6)


# operating points

def test_source_resistance_drops_the_input():
    assert converter.source_operating_point(parameters(), 0.40, 1e3, 2e-6) == pytest.approx(0.394, abs=1e-6)


def test_photodiode_open_circuit_at_full_light():
    assert converter.photodiode_current(0.50, 2.43, 27.0) == pytest.approx(0.0, abs=0.2e-6)
    assert converter.photodiode_current(0.45, 2.43, 27.0) > 10e-6


def test_photodiode_open_circuit_falls_when_hot():
    # about 0.40 V at 70 C with the diode's default band gap and exponent
    assert converter.photodiode_current(0.40, 2.43, 70.0) == pytest.approx(0.0, abs=3e-6)
    assert converter.photodiode_current(0.45, 2.43, 70.0) < -10e-6


def test_photodiode_operating_point_meets_the_draw():
    model = parameters(switch_ohm=2e3)
    vin = converter.photodiode_operating_point(model, 2.43, 27.0, 2e-6)
    assert converter.photodiode_current(vin, 2.43, 27.0) == pytest.approx(6e-6, rel=1e-3)


def test_too_little_light_for_the_load_fails():
    with pytest.raises(ModelError):
        converter.photodiode_operating_point(parameters(), 0.6, 27.0, 2e-6)


# regulated mode

def regulated(**changes):
    # 3 k Vin = 1.2 V, Req = 100 kOhm, band middle 1.05 V: the ladder gives 0.5 uA a cycle in the band
    base = dict(lower_v=1.00, upper_v=1.10, regulator_a=50e-9, held_a=0.1e-6, v2_v=0.80, v2_decay_v_per_s=0.0,
                refresh_ratio=1.7, refresh_cycles=2.0)
    base.update(changes)
    return parameters(**base)


def test_burst_runs_in_the_middle_of_the_band():
    assert converter.burst_voltage(regulated()) == pytest.approx(1.05)


def test_cycle_current_is_the_ladder_less_the_gate_draw():
    # (1.2 - 1.05) / 300 kOhm = 0.5 uA, less LC2's 2 x 1/2 x 100 kHz x 1 pF x 1.05 V = 105 nA
    assert converter.cycle_current(regulated(), 0.40, 1.05) == pytest.approx(0.5e-6)
    assert converter.cycle_current(regulated(gate_f=1e-12), 0.40, 1.05) == pytest.approx(0.395e-6)


def test_burst_duty_is_load_and_regulator_over_the_cycle_current():
    # (0.2 + 0.05) / 0.5 uA, where the lower threshold alone would give 0.375 and the upper 0.75
    assert converter.burst_duty(regulated(), 0.40, 0.2e-6) == pytest.approx(0.5)
    assert converter.burst_duty(regulated(regulator_a=0.0), 0.40, 0.2e-6) == pytest.approx(0.4)


def test_load_beyond_the_band_runs_free():
    model = regulated()
    assert converter.burst_duty(model, 0.40, 0.6e-6) == 1.0
    assert converter.regulated_output_voltage(model, 0.40, 0.6e-6) == pytest.approx(
        converter.output_voltage(model, 0.40, 0.65e-6))


def test_regulated_input_current_by_hand():
    model = regulated(plate_f=10e-12, overhead_a=1e-6)
    # duty 0.15 / 0.5: 3 x 0.15 uA, 0.3 of (0.4 + 1.0) uA of running cost, 0.7 of 0.1 uA held
    assert converter.regulated_input_current(model, 0.40, 0.1e-6) == pytest.approx(0.94e-6)
    # 1.05 V x 0.1 uA / (0.40 V x 0.94 uA)
    assert converter.regulated_efficiency(model, 0.40, 0.1e-6) == pytest.approx(0.105 / 0.376)


def test_running_cycles_pay_the_gate_drive():
    # duty 0.25 / 0.395, and each running cycle pays 3 x 105 nA to LC2
    model = regulated(gate_f=1e-12, held_a=0.0)
    duty = 0.25 / 0.395
    assert converter.regulated_input_current(model, 0.40, 0.2e-6) == pytest.approx(0.75e-6 + duty * 0.315e-6)


def test_full_duty_gives_the_free_running_figures():
    model = regulated(regulator_a=0.0, gate_f=1e-12, plate_f=10e-12, overhead_a=1e-6, switch_ohm=5e3)
    edge = converter.cycle_current(model, 0.40, 1.05)
    assert converter.burst_duty(model, 0.40, edge) == pytest.approx(1.0)
    for load in (edge, 1.5 * edge):
        assert converter.regulated_input_current(model, 0.40, load) == pytest.approx(
            converter.input_current(model, 0.40, load), rel=1e-9)
        assert converter.regulated_efficiency(model, 0.40, load) == pytest.approx(
            converter.efficiency(model, 0.40, load), rel=1e-9)


def test_zero_load_draws_the_held_current_alone():
    model = regulated(regulator_a=0.0, overhead_a=1e-6, plate_f=10e-12)
    assert converter.burst_duty(model, 0.40, 0.0) == 0.0
    assert converter.regulated_input_current(model, 0.40, 0.0) == pytest.approx(0.1e-6)
    assert converter.regulated_efficiency(model, 0.40, 0.0) == 0.0


def test_refresh_follows_the_v2_decay():
    # v2 falls from 0.80 V to 1.7 x 0.40 = 0.68 V at 120 V/s in 1 ms, and a refresh of two cycles takes 20 us
    model = regulated(v2_decay_v_per_s=120.0)
    assert converter.refresh_interval(model, 0.40) == pytest.approx(1e-3)
    assert converter.refresh_duty(model, 0.40) == pytest.approx(20e-6 / 1020e-6)
    assert converter.burst_duty(regulated(v2_decay_v_per_s=120.0, regulator_a=0.0), 0.40, 0.0) == pytest.approx(
        20e-6 / 1020e-6)
    # the regulator's own 50 nA needs 0.1 of the cycles, more than the refresh
    assert converter.burst_duty(model, 0.40, 0.0) == pytest.approx(0.1)


def test_refresh_does_not_add_to_a_longer_load_burst():
    model = regulated(v2_decay_v_per_s=120.0)
    assert converter.burst_duty(model, 0.40, 0.2e-6) == pytest.approx(0.5)


def test_v2_below_the_refresh_level_never_holds():
    model = regulated(v2_v=0.66, v2_decay_v_per_s=120.0)
    assert converter.refresh_interval(model, 0.40) == 0.0
    assert converter.burst_duty(model, 0.40, 0.0) == 1.0


def test_no_decay_never_refreshes():
    assert converter.refresh_interval(regulated(), 0.40) == math.inf
    assert converter.refresh_duty(regulated(), 0.40) == 0.0


def test_held_photodiode_rises_to_where_it_meets_the_held_draw():
    model = regulated(held_a=1e-6)
    held = converter.held_input_voltage(model, 2.43, 27.0)
    assert converter.photodiode_current(held, 2.43, 27.0) == pytest.approx(1e-6, rel=1e-3)
    assert converter.held_input_voltage(regulated(held_a=0.0), 2.43, 27.0) == pytest.approx(0.50, abs=0.005)


def test_regulated_operating_point_meets_the_mean_draw():
    model = regulated(plate_f=10e-12, overhead_a=1e-6)
    vin = converter.regulated_operating_point(model, 0.6, 27.0, 0.2e-6)
    assert converter.photodiode_current(vin, 0.6, 27.0) == pytest.approx(
        converter.regulated_input_current(model, vin, 0.2e-6), rel=1e-3)
    free = converter.photodiode_operating_point(model, 0.6, 27.0, 0.2e-6)
    assert free < vin < converter.held_input_voltage(model, 0.6, 27.0)


def test_regulated_operating_point_is_the_highest_of_two():
    # the clock, and so the draw, grows toward low inputs, where the photodiode falls short as well
    model = regulated(switch_ohm=5e3, plate_f=10e-12, overhead_a=1e-6, clock_hz=200e3, flying_f=300e-12,
                      clock_exponent=-1.0)
    low = 0.2 * converter.held_input_voltage(regulated(held_a=0.0), 0.6, 27.0)
    assert converter.photodiode_current(low, 0.6, 27.0) < converter.regulated_input_current(model, low, 0.8e-6)
    vin = converter.regulated_operating_point(model, 0.6, 27.0, 0.8e-6)
    assert vin > 0.40
    assert converter.photodiode_current(vin, 0.6, 27.0) == pytest.approx(
        converter.regulated_input_current(model, vin, 0.8e-6), rel=1e-3)
    with pytest.raises(ModelError):
        converter.regulated_operating_point(model, 0.6, 27.0, 1e-6)


def test_regulated_source_operating_point():
    model = regulated(plate_f=10e-12, overhead_a=1e-6)
    vin = converter.source_operating_point(model, 0.40, 1e4, 0.2e-6, converter.regulated_input_current)
    assert 0.40 - vin == pytest.approx(1e4 * converter.regulated_input_current(model, vin, 0.2e-6), rel=1e-3)


@pytest.mark.parametrize("function", [converter.burst_duty, converter.regulated_input_current,
                                      converter.regulated_efficiency, converter.regulated_output_voltage])
def test_regulated_mode_without_its_figures_fails(function):
    with pytest.raises(ModelError, match="held_a"):
        function(regulated(held_a=None), 0.40, 0.2e-6)
    with pytest.raises(ModelError):
        function(parameters(), 0.40, 0.2e-6)


@pytest.mark.parametrize("changes", [dict(lower_v=1.10, upper_v=1.00), dict(upper_v=1.00), dict(regulator_a=-1e-9),
                                     dict(held_a=-1e-9), dict(v2_decay_v_per_s=-1.0), dict(refresh_cycles=0.0),
                                     dict(lower_v=float("nan"))])
def test_impossible_regulated_figure_fails(changes):
    with pytest.raises(ModelError):
        regulated(**changes)


def test_negative_load_fails_in_the_regulated_mode():
    with pytest.raises(ModelError):
        converter.burst_duty(regulated(), 0.40, -1e-9)


# cold start

def start_parameters(**changes):
    base = dict(clock_hz=200e3, flying_f=300e-12, switch_ohm=2e3, start_switch_ohm=20e3)
    base.update(changes)
    return parameters(**base)


def test_cold_start_reaches_threshold_and_waits_for_the_aux_pump():
    early = converter.cold_start(start_parameters(), 0.40, 10e6, 50e-12, 0.7)
    late = converter.cold_start(start_parameters(start_delay_s=100e-6), 0.40, 10e6, 50e-12, 0.7)
    assert early is not None and 10e-6 < early < 200e-6
    assert late == pytest.approx(early + 100e-6, abs=10e-6)


def test_cold_start_is_slower_into_a_heavier_load():
    light = converter.cold_start(start_parameters(), 0.40, 10e6, 50e-12, 0.7)
    heavy = converter.cold_start(start_parameters(), 0.40, 0.5e6, 50e-12, 0.7)
    assert heavy > light


def test_cold_start_never_passes_three_times_the_input():
    assert converter.cold_start(start_parameters(), 0.20, 10e6, 50e-12, 0.7) is None


def test_cold_start_settles_at_the_steady_output():
    model = start_parameters(start_switch_ohm=2e3)
    steady = converter.output_voltage(model, 0.40, 0.0)
    assert converter.cold_start(model, 0.40, math.inf, 50e-12, steady - 0.01) is not None
    assert converter.cold_start(model, 0.40, math.inf, 50e-12, steady + 0.01) is None


def test_start_under_the_photodiode_settles_at_its_operating_point():
    model = start_parameters(start_switch_ohm=2e3)
    source = converter.photodiode_source(model, 2.43, 27.0)
    trace = converter.start_trace(model, source, math.inf, 50e-12, 1e-3)
    assert trace[-1][1] == pytest.approx(converter.output_voltage(model, source(0.0), 0.0), abs=0.01)
    assert source(0.0) == pytest.approx(0.50, abs=0.005)
    assert all(later[0] > earlier[0] for earlier, later in zip(trace, trace[1:]))


def test_start_is_slower_under_less_light():
    model = start_parameters()
    bright = converter.cold_start(model, converter.photodiode_source(model, 2.43, 27.0), 1e6, 50e-12, 0.9)
    dim = converter.cold_start(model, converter.photodiode_source(model, 0.6, 27.0), 1e6, 50e-12, 0.9)
    assert bright is not None and dim is not None and dim > bright


# garbled parameters

@pytest.mark.parametrize("name, value", [("clock_hz", 0.0), ("flying_f", -1e-12), ("switch_ohm", -1.0),
                                         ("overhead_a", float("nan"))])
def test_unusable_parameter_fails(name, value):
    with pytest.raises(ModelError):
        parameters(**{name: value})


# parameter files

def write_parameters(folder, text):
    path = folder / "model" / "tt_0.4" / "spec" / "model_start" / "tt_vdd_0.4" / "model_parameters.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_parameter_file_is_read(tmp_path):
    write_parameters(tmp_path, json.dumps(dict(reference_vin=0.4, clock_hz=155e3, clock_exponent=1.0,
                                               flying_f=300e-12, parasitic_ratio=0.001, switch_ohm=6e3, gate_f=1e-12,
                                               plate_f=5e-12, overhead_a=1e-6)))
    assert datasheet.parameters(tmp_path, "tt", "0.4").clock_hz == 155e3


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.parameters(tmp_path, "tt", "0.4")


@pytest.mark.parametrize("text", ["", "{\"reference_vin\": 0.4", "{\"reference_vin\": 0.4}",
                                  json.dumps(dict(reference_vin=0.4, clock_hz=-1.0, clock_exponent=1.0,
                                                  flying_f=300e-12, parasitic_ratio=0.0, switch_ohm=0.0,
                                                  gate_f=0.0, plate_f=0.0, overhead_a=0.0, colour=1))])
def test_garbled_parameter_file_fails(tmp_path, text):
    write_parameters(tmp_path, text)
    with pytest.raises(MeasureError):
        datasheet.parameters(tmp_path, "tt", "0.4")


def test_printed_figures_are_read_and_a_garbled_one_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.printed_figures(tmp_path)
    (tmp_path / "run.log").write_text("temp = 27\n")
    (tmp_path / "post.log").write_text("vout_v = 1.002\n* f_khz not measured: no start\n")
    assert datasheet.printed_figures(tmp_path) == {"vout_v": 1.002}
    (tmp_path / "post.log").write_text("vin_v = 0.4x\n")
    with pytest.raises(MeasureError):
        datasheet.printed_figures(tmp_path)


def test_load_curve_ends_where_the_input_collapses():
    model = parameters(switch_ohm=5e3, overhead_a=0.5e-6)
    rows = datasheet.load_curve(model, 0.6, 27.0)
    assert len(rows) > 3
    assert all(later[1] < earlier[1] for earlier, later in zip(rows, rows[1:]))
    assert all(row[1] >= datasheet.LOWEST_INPUT for row in rows)
    beyond = rows[-1][0] + datasheet.LOAD_STEP
    try:
        assert converter.photodiode_operating_point(model, 0.6, 27.0, beyond) < datasheet.LOWEST_INPUT
    except ModelError:
        pass
    # the ladder draws at least three times its load, so 0.6 mW/cm2 (3.7 uA) carries less than 1.24 uA
    assert rows[-1][0] < 3.7e-6 / 3


# regulated curves

def write_regulated_run(folder, name, text, age):
    run = folder / name / "spec" / "regulated" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    os.utime(run / "post.log", (1e9 - age, 1e9 - age))
    return run


def test_regulated_run_is_absent_without_a_run(tmp_path):
    assert datasheet.regulated_run(tmp_path) is None


@pytest.mark.parametrize("ages", [(10, 20), (20, 10)])
def test_newest_regulated_run_gives_the_point(tmp_path, ages):
    first = write_regulated_run(tmp_path, "first", "efficiency_0u25_pct = 52.5\nregulator_na = 12\n", ages[0])
    second = write_regulated_run(tmp_path, "second", "efficiency_0u25_pct = 47.5\n", ages[1])
    newest = first if ages[0] < ages[1] else second
    assert datasheet.regulated_run(tmp_path) == (52.5 if newest == first else 47.5, newest)


def test_unmeasured_regulated_figure_is_nan_and_a_garbled_one_fails(tmp_path):
    run = write_regulated_run(tmp_path, "ci", "* efficiency_0u25_pct not measured: no start\n", 0)
    value, folder = datasheet.regulated_run(tmp_path)
    assert math.isnan(value) and folder == run
    (run / "post.log").write_text("efficiency_0u25_pct = 5x\n")
    with pytest.raises(MeasureError):
        datasheet.regulated_run(tmp_path)


def test_regulated_curve_beats_free_running_at_light_load():
    model = regulated(switch_ohm=5e3, plate_f=10e-12, overhead_a=1e-6, clock_hz=200e3, flying_f=300e-12)
    free = datasheet.mode_curve(model, 0.6, 27.0, "free-running")
    held = datasheet.mode_curve(model, 0.6, 27.0, "regulated")
    assert held[0][0] == pytest.approx(0.05e-6) and free[0][0] == pytest.approx(0.05e-6)
    assert held[0][3] > 2 * free[0][3]
    assert held[0][2] == pytest.approx(1.05)
    assert all(row[1] >= datasheet.LOWEST_INPUT for row in free + held)


def test_regulated_loads_span_the_datasheet_range():
    loads = datasheet.REGULATED_LOADS
    assert loads[0] == pytest.approx(0.05e-6) and loads[-1] == pytest.approx(2e-6)
    assert all(later / earlier == pytest.approx(40 ** (1 / 24)) for earlier, later in zip(loads, loads[1:]))


def test_regulated_curve_stops_where_the_input_collapses():
    model = regulated(switch_ohm=5e3, plate_f=10e-12, overhead_a=1e-6)
    rows = datasheet.mode_curve(model, 0.6, 27.0, "regulated")
    assert 0 < len(rows) < len(datasheet.REGULATED_LOADS)
    beyond = datasheet.REGULATED_LOADS[len(rows)]
    try:
        assert converter.regulated_operating_point(model, 0.6, 27.0, beyond) < datasheet.LOWEST_INPUT
    except ModelError:
        pass


def test_regulated_plot_needs_the_regulated_figures(tmp_path):
    with pytest.raises(MeasureError, match="regulated_efficiency.png"):
        datasheet.draw_regulated(tmp_path / "regulated_efficiency.png", parameters(), [], None)
    assert not (tmp_path / "regulated_efficiency.png").exists()


def test_regulated_section_alone_needs_only_the_tt_run(tmp_path, capsys, monkeypatch):
    # CI has no matplotlib, so the plot is only recorded
    drawn = []
    monkeypatch.setattr(datasheet, "plot_regulated", lambda path, curves, points, bench: drawn.append(path))
    model = regulated(plate_f=10e-12, overhead_a=1e-6, v2_decay_v_per_s=120.0)
    write_parameters(tmp_path, json.dumps(dataclasses.asdict(model)))
    datasheet.main([str(tmp_path), str(tmp_path / "doc"), "--regulated"])
    assert drawn == [tmp_path / "doc" / "regulated_efficiency.png"]
    printed = capsys.readouterr().out
    vin = converter.source_operating_point(model, 0.40, 1e3, 0.25e-6, converter.regulated_input_current)
    assert f"{100 * converter.regulated_efficiency(model, vin, 0.25e-6):.1f} |" in printed
    assert "Regulated mode at tt and 0.25 uA under the photodiode" in printed


def test_regulated_section_without_the_regulated_figures_fails(tmp_path):
    write_parameters(tmp_path, json.dumps(dataclasses.asdict(parameters())))
    with pytest.raises(MeasureError, match="refresh_cycles"):
        datasheet.main([str(tmp_path), str(tmp_path / "doc"), "--regulated"])


def test_datasheet_rejects_an_unknown_option(tmp_path):
    with pytest.raises(MeasureError, match="usage"):
        datasheet.main([str(tmp_path), str(tmp_path / "doc"), "--regulate"])


def write_corner(folder, corner, model):
    path = folder / "model" / f"{corner}_0.4" / "spec" / "model_regulated" / f"{corner}_vdd_0.4" / "model_parameters.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dataclasses.asdict(model)))


def test_regulated_models_name_the_corners_without_figures(tmp_path):
    write_corner(tmp_path, "tt", regulated())
    write_corner(tmp_path, "fast_hot", parameters())
    models = datasheet.regulated_models(tmp_path)
    assert list(models) == ["tt", "slow_cold", "fast_hot"]
    assert models["tt"] == regulated()
    assert models["slow_cold"] == "not run"
    assert models["fast_hot"].startswith("no regulated figures") and "held_a" in models["fast_hot"]
    write_corner(tmp_path, "slow_cold", regulated())
    (tmp_path / "model" / "slow_cold_0.4" / "spec" / "model_regulated" / "slow_cold_vdd_0.4" /
     "model_parameters.json").write_text("{\"lower_v\": 1.0")
    with pytest.raises(MeasureError, match="slow_cold"):
        datasheet.regulated_models(tmp_path)


def test_regulated_table_by_hand():
    # lossless ladder with no held draw, at 0.25 uA on 0.40 V through 1 kOhm
    text = datasheet.regulated_table({"tt": regulated(regulator_a=0.0, held_a=0.0), "slow_cold": "not run",
                                      "fast_hot": regulated(regulator_a=0.1e-6, held_a=0.0)})
    assert text.startswith("# Regulated mode in the model\n\nGenerated by `python3 -m model.datasheet")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(rows) == 4
    # Vin 0.39925 V: 0.25 uA of (1.19775 - 1.05) V / 300 kOhm a cycle, and 1.05 V / (3 x 0.39925 V)
    assert rows[1] == "| tt | 1.000 to 1.100 | 0.0 | 0.0 | 1.70 | 0.508 | 87.7 |"
    assert rows[2] == "| slow_cold | not run | - | - | - | - | - |"
    # Vin 0.39895 V: 0.35 uA of (1.19685 - 1.05) V / 300 kOhm, and 1.05 V x 0.25 uA / (0.39895 V x 1.05 uA)
    assert rows[3] == "| fast_hot | 1.000 to 1.100 | 100.0 | 0.0 | 1.70 | 0.715 | 62.7 |"


def test_regulated_section_writes_the_corner_table(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "plot_regulated", lambda path, curves, points, bench: None)
    write_corner(tmp_path, "tt", regulated(plate_f=10e-12, overhead_a=1e-6, v2_decay_v_per_s=120.0))
    datasheet.main([str(tmp_path), str(tmp_path / "doc"), "--regulated"])
    text = (tmp_path / "doc" / "regulated_model.md").read_text()
    assert "| tt | 1.000 to 1.100 | 50.0 | 100.0 | 1.70 |" in text
    assert "| fast_hot | not run |" in text
