import math

import pytest

from model import converter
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


# garbled parameters

@pytest.mark.parametrize("name, value", [("clock_hz", 0.0), ("flying_f", -1e-12), ("switch_ohm", -1.0),
                                         ("overhead_a", float("nan"))])
def test_unusable_parameter_fails(name, value):
    with pytest.raises(ModelError):
        parameters(**{name: value})
