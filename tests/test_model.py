import json
import math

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
