"""Behavioural model of pdboost: the 3x ladder's output, input current and efficiency, the photodiode's
operating point, and the cold start, with parameters taken from block runs at one corner."""

import math
from dataclasses import dataclass, replace

STAGES = 3
GATE_EDGES = 2
THERMAL_VOLTAGE_PER_KELVIN = 8.617333e-5

# photodiode bench model
AMPS_PER_IRRADIANCE = 6.17e-6
SATURATION_A = 6.035e-14
BAND_GAP_EV = 1.11
SATURATION_EXPONENT = 3.0
NOMINAL_KELVIN = 300.15


class ModelError(Exception):
    """A parameter set or operating point that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    """One corner's figures, in SI units."""

    reference_vin: float
    clock_hz: float
    clock_exponent: float
    flying_f: float
    parasitic_ratio: float
    switch_ohm: float
    gate_f: float
    plate_f: float
    overhead_a: float
    storage_f: float = 51e-12
    start_switch_ohm: float = math.inf
    start_delay_s: float = 0.0
    handover_v: float = 0.6

    def __post_init__(self):
        for name in ("reference_vin", "clock_hz", "flying_f", "storage_f"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("parasitic_ratio", "switch_ohm", "gate_f", "plate_f", "overhead_a", "start_delay_s"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")


def clock(parameters, vin):
    """Ring frequency at an input, as a power law through the reference point."""
    return parameters.clock_hz * (vin / parameters.reference_vin) ** parameters.clock_exponent


def ratio(parameters):
    """Cfly / (Cfly + Cp): the share of each plate swing that reaches the next stage."""
    return 1.0 / (1.0 + parameters.parasitic_ratio)


def equivalent_resistance(parameters, frequency, switch_ohm=None):
    """Req = Rsw + 1 / (f Cfly) of one stage."""
    switch = parameters.switch_ohm if switch_ohm is None else switch_ohm
    return switch + 1.0 / (frequency * parameters.flying_f)


def gate_power(parameters, frequency, drive):
    """Gate loss n 1/2 f sum(C) Vd^2 of the gates driven from vout."""
    return GATE_EDGES * 0.5 * frequency * parameters.gate_f * drive ** 2


def output_voltage(parameters, vin, iout):
    """Vout = 3 (Vin k - Req (Iout + Igate)), where Igate = n 1/2 f sum(C) Vout is LC2's draw from vout."""
    frequency = clock(parameters, vin)
    resistance = equivalent_resistance(parameters, frequency)
    gate_conductance = GATE_EDGES * 0.5 * frequency * parameters.gate_f
    return STAGES * (vin * ratio(parameters) - resistance * iout) / (1.0 + STAGES * resistance * gate_conductance)


def overhead_current(parameters, vin):
    """Clock, aux pump and shifters: switched charge, so the current follows f Vin."""
    frequency = clock(parameters, vin)
    return parameters.overhead_a * (frequency / parameters.clock_hz) * (vin / parameters.reference_vin)


def input_current(parameters, vin, iout):
    """Current at the input pin: three times what the ladder delivers, its plate parasitics and the overhead."""
    frequency = clock(parameters, vin)
    vout = output_voltage(parameters, vin, iout)
    delivered = iout + gate_power(parameters, frequency, vout) / vout
    return STAGES * delivered + frequency * parameters.plate_f * vin + overhead_current(parameters, vin)


def efficiency(parameters, vin, iout):
    """Output power over all power drawn at the input pin."""
    return output_voltage(parameters, vin, iout) * iout / (vin * input_current(parameters, vin, iout))


def _bisect(function, low, high, tolerance=1e-7):
    """Root of a function that falls from positive at low to negative at high."""
    if function(low) < 0 or function(high) > 0:
        raise ModelError(f"no operating point between {low:.4g} V and {high:.4g} V")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def source_operating_point(parameters, source_v, source_ohm, iout):
    """Input voltage when a source drives the input through a resistance."""
    lowest = 0.2 * source_v
    return _bisect(lambda vin: source_v - source_ohm * input_current(parameters, vin, iout) - vin,
                   lowest, source_v)


def photodiode_current(vin, irradiance, temperature_c):
    """Photocurrent less the junction's forward current, with the diode's saturation current at temperature."""
    kelvin = temperature_c + 273.15
    thermal = THERMAL_VOLTAGE_PER_KELVIN * kelvin
    scale = (kelvin / NOMINAL_KELVIN) ** SATURATION_EXPONENT * math.exp(
        BAND_GAP_EV / (THERMAL_VOLTAGE_PER_KELVIN * NOMINAL_KELVIN) - BAND_GAP_EV / thermal)
    return AMPS_PER_IRRADIANCE * irradiance - SATURATION_A * scale * math.expm1(vin / thermal)


def photodiode_operating_point(parameters, irradiance, temperature_c, iout):
    """Input voltage where the photodiode's current meets what the converter draws."""
    open_circuit = _bisect(lambda vin: photodiode_current(vin, irradiance, temperature_c), 0.0, 1.0)
    lowest = 0.2 * open_circuit
    return _bisect(lambda vin: photodiode_current(vin, irradiance, temperature_c)
                   - input_current(parameters, vin, iout), lowest, open_circuit)


def _settled(time, resistance, capacitance):
    """Share of a step that an RC settles in a time."""
    return -math.expm1(-time / (resistance * capacitance))


def _share(upper, lower, capacitance_upper, capacitance_lower, time, resistance):
    """Two capacitors joined through a switch for a time; returns their new voltages."""
    series = capacitance_upper * capacitance_lower / (capacitance_upper + capacitance_lower)
    charge = _settled(time, resistance, series) * series * (upper - lower)
    return upper - charge / capacitance_upper, lower + charge / capacitance_lower


def start_trace(parameters, source, load_ohm, load_f, limit_s=2e-3):
    """Vout against time from every node at 0 V, as (time, vout) pairs, one per half period.

    source is the input voltage, or a function that gives it from the load current. The ladder is stepped
    half a period at a time. Each branch holds three flying capacitors of half flying_f, and each stage
    adds k Vin, as in the steady model. A transfer settles by 1 - exp(-t / (R C)) through the cold-start
    switches until vout passes handover_v, and through the main switches after that. Nothing pumps until
    start_delay_s, when the aux pump has brought up LC1's keys.
    """
    input_at = source if callable(source) else (lambda current: source)
    flying = 0.5 * parameters.flying_f
    output = parameters.storage_f + load_f
    branches = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
    vout, time, phase = 0.0, 0.0, 0
    trace = [(time, vout)]
    while time < limit_s:
        vin = input_at(vout / load_ohm)
        frequency = clock(parameters, vin)
        half = 0.5 / frequency
        step = ratio(parameters) * vin
        if time >= parameters.start_delay_s:
            switch = parameters.start_switch_ohm if vout < parameters.handover_v else parameters.switch_ohm
            for index, stage in enumerate(branches):
                if (index + phase) % 2 == 0:
                    # C1 across the input; C2 (bottom at gnd) into C3 (bottom at vpd)
                    stage[0] += (step - stage[0]) * _settled(half, switch, flying)
                    stage[1], stage[2] = _share(stage[1], stage[2] - step, flying, flying, half, switch)
                    stage[2] += step
                else:
                    # C1 (bottom at gnd) into C2 (bottom at vpd); C3 (bottom at gnd) into vout
                    stage[0], stage[1] = _share(stage[0], stage[1] - step, flying, flying, half, switch)
                    stage[1] += step
                    stage[2], vout = _share(stage[2], vout, flying, output, half, switch)
        drain = vout / load_ohm
        if vout >= parameters.handover_v:
            drain += gate_power(parameters, frequency, vout) / vout
        vout = max(0.0, vout - drain * half / output)
        time += half
        phase ^= 1
        trace.append((time, vout))
    return trace


def passing_time(trace, threshold):
    """First time of a start trace at which vout is above threshold; None if it never is."""
    return next((time for time, vout in trace if vout > threshold), None)


def cold_start(parameters, source, load_ohm, load_f, threshold, limit_s=2e-3):
    """Time from the input step for vout to pass threshold; None if it never does within limit_s."""
    return passing_time(start_trace(parameters, source, load_ohm, load_f, limit_s), threshold)


def photodiode_source(parameters, irradiance, temperature_c):
    """Input voltage under the photodiode as a function of the load current, for start_trace."""
    return lambda current: photodiode_operating_point(parameters, irradiance, temperature_c, current)


def at_corner(parameters, **changes):
    """The same parameters with some replaced."""
    return replace(parameters, **changes)
