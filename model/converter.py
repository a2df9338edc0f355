"""Behavioural model of pdboost: the 3x ladder's output, input current and efficiency, the photodiode's
operating point, the regulated (burst) mode and the cold start, with parameters taken from block runs at one
corner."""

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

    # regulated mode, None where no run gives the figure
    lower_v: float | None = None
    upper_v: float | None = None
    regulator_a: float | None = None
    held_a: float | None = None
    v2_v: float | None = None
    v2_decay_v_per_s: float | None = None
    refresh_ratio: float | None = None
    refresh_cycles: float | None = None

    def __post_init__(self):
        for name in ("reference_vin", "clock_hz", "flying_f", "storage_f"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("parasitic_ratio", "switch_ohm", "gate_f", "plate_f", "overhead_a", "start_delay_s"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        for name in ("lower_v", "upper_v", "v2_v", "refresh_ratio", "refresh_cycles"):
            if getattr(self, name) is not None and not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("regulator_a", "held_a", "v2_decay_v_per_s"):
            if getattr(self, name) is not None and not getattr(self, name) >= 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if None not in (self.lower_v, self.upper_v) and not self.upper_v > self.lower_v:
            raise ModelError(f"upper_v ({self.upper_v}) must lie above lower_v ({self.lower_v})")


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


def _highest_root(function, low, high, steps=100):
    """Root of a function that is negative at high, nearest to high: the first sign change scanning down."""
    upper = high
    for step in range(1, steps + 1):
        lower = high - (high - low) * step / steps
        if function(lower) >= 0:
            return _bisect(function, lower, upper)
        upper = lower
    raise ModelError(f"no operating point between {low:.4g} V and {high:.4g} V")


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


def source_operating_point(parameters, source_v, source_ohm, iout, current=input_current):
    """Input voltage when a source drives the input through a resistance."""
    lowest = 0.2 * source_v
    return _bisect(lambda vin: source_v - source_ohm * current(parameters, vin, iout) - vin, lowest, source_v)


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


# regulated mode

REGULATED = ("lower_v", "upper_v", "regulator_a", "held_a", "v2_v", "v2_decay_v_per_s", "refresh_ratio",
             "refresh_cycles")


def check_regulated(parameters):
    """Fail unless the parameters carry every figure of the regulated mode."""
    missing = [name for name in REGULATED if getattr(parameters, name) is None]
    if missing:
        raise ModelError(f"the regulated mode needs {', '.join(missing)}")


def burst_voltage(parameters):
    """Vout through a burst, which runs from the lower threshold to the upper: the middle of the band."""
    check_regulated(parameters)
    return 0.5 * (parameters.lower_v + parameters.upper_v)


def cycle_current(parameters, vin, vout):
    """What the running ladder gives the load at a Vout: (3 k Vin - Vout) / (3 Req), less LC2's draw."""
    frequency = clock(parameters, vin)
    resistance = equivalent_resistance(parameters, frequency)
    pumped = (STAGES * vin * ratio(parameters) - vout) / (STAGES * resistance)
    return pumped - gate_power(parameters, frequency, vout) / vout


def refresh_interval(parameters, vin):
    """Hold until v2 decays from its running level to refresh_ratio Vin: (V2 - r Vin) / (dV2/dt).

    A refresh burst is taken to bring v2 back to its running level, which follows Vin in proportion from its
    level at reference_vin.
    """
    check_regulated(parameters)
    margin = (parameters.v2_v / parameters.reference_vin - parameters.refresh_ratio) * vin
    if margin <= 0:
        return 0.0
    if parameters.v2_decay_v_per_s == 0:
        return math.inf
    return margin / parameters.v2_decay_v_per_s


def refresh_duty(parameters, vin):
    """Share of the time that refresh bursts run: refresh_cycles / f after every refresh interval."""
    burst = parameters.refresh_cycles / clock(parameters, vin)
    return burst / (burst + refresh_interval(parameters, vin))


def burst_duty(parameters, vin, iout):
    """Share of clock cycles that run: the load and the regulator over the cycle current in the band, and at
    least the refresh's share. 1 is the free-running converter.

    A burst that the load needs also refreshes v2, so the two shares do not add. A load between the cycle
    currents at the upper threshold and at the middle really runs free with vout in the band's upper half, where
    the model still skips a few cycles.
    """
    check_regulated(parameters)
    if not iout >= 0:
        raise ModelError(f"the load must not be negative, not {iout}")
    demand = iout + parameters.regulator_a
    available = cycle_current(parameters, vin, burst_voltage(parameters))
    if demand >= available:
        return 1.0
    return min(1.0, max(demand / available, refresh_duty(parameters, vin)))


def regulated_output_voltage(parameters, vin, iout):
    """The middle of the band while cycles are skipped, else the free-running Vout under load and regulator.

    Refresh bursts that run more cycles than the load needs lift vout above the middle, which the model leaves out.
    """
    if burst_duty(parameters, vin, iout) < 1.0:
        return burst_voltage(parameters)
    return output_voltage(parameters, vin, iout + parameters.regulator_a)


def regulated_input_current(parameters, vin, iout):
    """Three times the charge delivered, every running cycle's own cost, and the held current in between.

    A running cycle pays LC2's gate charge, the bottom plates and the overhead in full, whatever it carries.
    held_a is taken as constant over Vin.
    """
    duty = burst_duty(parameters, vin, iout)
    demand = iout + parameters.regulator_a
    if duty == 1.0:
        return input_current(parameters, vin, demand)
    frequency = clock(parameters, vin)
    vout = burst_voltage(parameters)
    running = (STAGES * gate_power(parameters, frequency, vout) / vout + frequency * parameters.plate_f * vin
               + overhead_current(parameters, vin))
    return STAGES * demand + duty * running + (1.0 - duty) * parameters.held_a


def regulated_efficiency(parameters, vin, iout):
    """Output power over all power drawn at the input pin, in the regulated mode."""
    return (regulated_output_voltage(parameters, vin, iout) * iout
            / (vin * regulated_input_current(parameters, vin, iout)))


def held_input_voltage(parameters, irradiance, temperature_c):
    """Input that the held photodiode rises toward, where its current meets the held draw."""
    check_regulated(parameters)
    return _bisect(lambda vin: photodiode_current(vin, irradiance, temperature_c) - parameters.held_a, 0.0, 1.0)


def regulated_operating_point(parameters, irradiance, temperature_c, iout):
    """Input where the photodiode's current meets the regulated converter's mean draw.

    Between bursts the held input rises toward held_input_voltage, and each burst pulls it back down through
    the input capacitance. The model runs every burst at this mean point and leaves that swing out.
    Below the input at which the ladder reaches the band the converter runs free and draws far more, so there
    is often a second, collapsed point at a low input. The highest point is taken.
    """
    open_circuit = _bisect(lambda vin: photodiode_current(vin, irradiance, temperature_c), 0.0, 1.0)
    return _highest_root(lambda vin: photodiode_current(vin, irradiance, temperature_c)
                         - regulated_input_current(parameters, vin, iout), 0.2 * open_circuit, open_circuit)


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
