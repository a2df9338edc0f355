import re
from pathlib import Path

import numpy
import pytest

from measure import MeasureError, cycles, raw, report

CASE = Path(__file__).parent / "cases" / "regulated_windows.spice"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
STEP = 10e-9
PERIOD = 5e-6
TIME = numpy.arange(100001) * STEP

# bursts of 20 us at 0.25 uA, one regulation cycle apart
REGULATION = [110e-6, 190e-6, 270e-6]
# bursts at 0.05 uA: one, one across a 15 us pause, two across a 25 us pause, and one more
LIGHT_LOAD_BURSTS = [(520e-6, 540e-6), (600e-6, 610e-6), (625e-6, 635e-6), (700e-6, 710e-6), (735e-6, 745e-6),
                     (850e-6, 870e-6)]


def between(start, end, time=TIME):
    return (time >= start - STEP / 2) & (time < end - STEP / 2)


def triangle(time, first_low, period, low, high):
    phase = numpy.mod(time - first_low, period) / period
    return low + (high - low) * (1 - numpy.abs(1 - 2 * phase))


def burst_clock(time, bursts):
    clock = numpy.zeros_like(time)
    running = numpy.zeros_like(time, dtype=bool)
    for start, end in bursts:
        inside = between(start, end, time)
        running |= inside
        clock[inside & (numpy.mod(time - start + STEP / 2, PERIOD) < PERIOD / 2)] = -0.4
    return clock, running


def pulse(time, start, width, height):
    return numpy.where(between(start, start + width, time), height, 0.0)


def regulated_vectors():
    """A record on the case deck's windows with known figures in each."""
    time = TIME
    vout = numpy.full_like(time, 1.05)

    # 0.25 uA: regulation triangle 1.05 to 1.10, lowest at each burst start
    window = between(100e-6, 300e-6 + STEP)
    vout[window] = triangle(time[window], REGULATION[0], 80e-6, 1.05, 1.10)

    # 2 uA: switching ripple of 20 mV peak to peak around 1.03 V
    window = between(350e-6, 450e-6 + STEP)
    vout[window] = 1.03 + 0.01 * numpy.where(numpy.mod(time[window] + STEP / 2, PERIOD) < PERIOD / 2, 1, -1)

    # 0.05 uA: a deep short dip and a shallow long one, then the same for peaks
    window = between(500e-6, 900e-6 + STEP)
    vout[window] = 1.06
    vout -= pulse(time, 550e-6, 1e-6, 0.05) + pulse(time, 650e-6, 4e-6, 0.02)
    vout += pulse(time, 750e-6, 1e-6, 0.05) + pulse(time, 800e-6, 4e-6, 0.02)

    # step: down 60 mV in 50 us and back
    window = between(900e-6, 1e-3 + STEP)
    vout[window] = 1.0 + 0.06 * numpy.abs(time[window] - 950e-6) / 50e-6

    # spikes outside every window
    vout += pulse(time, 320e-6, 2e-6, 0.5) - pulse(time, 470e-6, 2e-6, 0.5) - pulse(time, 50e-6, 2e-6, 0.7)

    bursts = [(0.0, 60e-6)] + [(start, start + 20e-6) for start in REGULATION] + [(300e-6, 450e-6)]
    bursts += LIGHT_LOAD_BURSTS + [(910e-6, 1e-3 + STEP)]
    clock, running = burst_clock(time, bursts)
    supply = numpy.where(running, -10e-6, 0.0) - pulse(time, REGULATION[1], 20e-6, 4e-6)
    regulator = numpy.where(time < 200e-6, 10e-9, 20e-9) + pulse(time, 50e-6, 2e-6, 1e-6)
    return {"time": time, "vout": vout, "vpd": numpy.full_like(time, -0.4), "xdut.osc": clock,
            "vpin#branch": supply, "vload#branch": numpy.full_like(time, 0.25e-6),
            "vreg#branch": regulator}


# sliding mean, extremes and bursts

def test_sliding_mean_of_a_ramp_lags_by_half_its_span():
    time = numpy.linspace(0, 100e-6, 10001)
    ends, means = cycles.sliding_mean(time, 2e3 * time, PERIOD, 20e-6, 80e-6)
    assert ends[0] == pytest.approx(25e-6) and ends[-1] == pytest.approx(80e-6)
    assert numpy.allclose(means, 2e3 * (ends - PERIOD / 2), rtol=0, atol=1e-9)


def test_sliding_mean_of_a_sawtooth_over_its_period():
    time = numpy.linspace(0, 100e-6, 20001)
    values = 1.0 + 0.1 * numpy.mod(time, PERIOD) / PERIOD
    _, means = cycles.sliding_mean(time, values, PERIOD, 10e-6, 90e-6)
    assert means.min() == pytest.approx(1.05, abs=1e-4) and means.max() == pytest.approx(1.05, abs=1e-4)
    _, halves = cycles.sliding_mean(time, values, PERIOD / 2, 10e-6, 90e-6)
    assert halves.max() - halves.min() > 0.04
    assert cycles.extremes(time, values, 10e-6, 90e-6) == pytest.approx((1.0, 1.1), abs=1e-4)


def test_sliding_mean_refuses_what_it_cannot_average():
    time = numpy.linspace(0, 100e-6, 1001)
    values = numpy.ones_like(time)
    with pytest.raises(MeasureError, match="shorter"):
        cycles.sliding_mean(time, values, PERIOD, 10e-6, 12e-6)
    with pytest.raises(MeasureError, match="outside"):
        cycles.sliding_mean(time, values, PERIOD, 10e-6, 120e-6)
    with pytest.raises(MeasureError, match="not positive"):
        cycles.sliding_mean(time, values, 0.0, 10e-6, 90e-6)
    with pytest.raises(MeasureError, match="NaN"):
        cycles.sliding_mean(time, numpy.where(time > 50e-6, numpy.nan, 1.0), PERIOD, 10e-6, 90e-6)
    with pytest.raises(MeasureError, match="shape"):
        cycles.sliding_mean(time, values[:-1], PERIOD, 10e-6, 90e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    time = numpy.linspace(0, 100e-6, 10001)
    deep, shallow = (30e-6, 60e-6)[::order]
    values = 1.0 - pulse(time, deep, 1e-6, 0.05) - pulse(time, shallow, 4e-6, 0.02)
    values = values + pulse(time, 45e-6, 1e-6, 0.03) + pulse(time, 75e-6, 1e-6, 0.01)
    assert cycles.extremes(time, values, 20e-6, 90e-6) == pytest.approx((0.95, 1.03), abs=1e-9)
    _, means = cycles.sliding_mean(time, values, PERIOD, 20e-6, 90e-6)
    assert means.min() == pytest.approx(1.0 - 0.02 * 4 / 5, abs=1e-4)
    assert cycles.extremes(time, values, 66e-6, 90e-6) == pytest.approx((1.0, 1.01), abs=1e-9)


def test_bursts_split_on_gaps_longer_than_the_limit():
    clock, _ = burst_clock(TIME, [(10e-6, 30e-6)] + LIGHT_LOAD_BURSTS)
    found = cycles.bursts(TIME, clock, 20e-6, 500e-6, 900e-6)
    assert len(found) == 5
    assert found[0][0] == pytest.approx(520e-6, abs=STEP) and found[0][1] == pytest.approx(537.5e-6, abs=STEP)
    assert found[1] == pytest.approx((600e-6, 632.5e-6), abs=STEP)
    assert len(cycles.bursts(TIME, clock, 40e-6, 500e-6, 900e-6)) == 4
    assert len(cycles.bursts(TIME, clock, 10e-6, 500e-6, 900e-6)) == 6
    assert cycles.bursts(TIME, clock, 20e-6, 880e-6, 900e-6) == []


def test_bursts_need_a_clock_that_moves_and_a_window_inside():
    clock, _ = burst_clock(TIME, LIGHT_LOAD_BURSTS)
    with pytest.raises(MeasureError, match="never moves"):
        cycles.bursts(TIME, numpy.zeros_like(TIME), 20e-6, 500e-6, 900e-6)
    with pytest.raises(MeasureError, match="outside"):
        cycles.bursts(TIME, clock, 20e-6, 500e-6, 1.1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        cycles.bursts(TIME, clock, 0.0, 500e-6, 900e-6)


# regulated bench

def test_regulated_figures_of_a_known_record():
    figures = report.regulated(regulated_vectors(), CASE)
    expected = {
        "low_0u25_v": 1.05, "high_0u25_v": 1.10,
        "low_mean_0u25_v": 1.05 + 1.25e3 * PERIOD / 4, "high_mean_0u25_v": 1.10 - 1.25e3 * PERIOD / 4,
        "low_2u_v": 1.02, "high_2u_v": 1.04, "low_mean_2u_v": 1.03, "high_mean_2u_v": 1.03,
        "low_0u05_v": 1.01, "high_0u05_v": 1.11, "low_mean_0u05_v": 1.06 - 0.016, "high_mean_0u05_v": 1.06 + 0.016,
        "step_low_v": 1.0, "step_low_mean_v": 1.0 + 1.2e3 * PERIOD / 4,
        "band_low_v": 1.01, "band_high_v": 1.11,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=5e-5), name

    # two whole regulation cycles: bursts of 4 and 5.6 uW for 20 us in every 80 us, and a mean vout of 1.075 V
    assert figures["efficiency_0u25_pct"] == pytest.approx(100 * 1.075 * 0.25e-6 / 1.2e-6, rel=1e-3)
    assert figures["regulator_na"] == pytest.approx(15.0, abs=0.01)
    assert figures["bursts_0u05"] == 5


def test_regulated_unequal_dips_in_the_other_order():
    vectors = regulated_vectors()
    swap = between(540e-6, 860e-6)
    vectors["vout"][swap] = vectors["vout"][swap][::-1]
    figures = report.regulated(vectors, CASE)
    assert figures["low_0u05_v"] == pytest.approx(1.01, abs=5e-5)
    assert figures["low_mean_0u05_v"] == pytest.approx(1.044, abs=5e-5)
    assert figures["high_0u05_v"] == pytest.approx(1.11, abs=5e-5)
    assert figures["high_mean_0u05_v"] == pytest.approx(1.076, abs=5e-5)
    assert figures["band_low_v"] == pytest.approx(1.01, abs=5e-5)
    assert figures["band_high_v"] == pytest.approx(1.11, abs=5e-5)


def test_band_takes_its_extremes_from_any_window():
    vectors = regulated_vectors()
    vectors["vout"][between(400e-6, 401e-6)] = 1.005
    vectors["vout"][between(150e-6, 151e-6)] = 1.15
    figures = report.regulated(vectors, CASE)
    assert figures["band_low_v"] == pytest.approx(1.005, abs=5e-5)
    assert figures["band_high_v"] == pytest.approx(1.15, abs=5e-5)


def test_band_fails_with_a_window_that_has_no_figure():
    vectors = regulated_vectors()
    for name in list(vectors):
        vectors[name] = vectors[name][TIME < 480e-6]
    figures = report.regulated(vectors, CASE)
    assert isinstance(figures["band_low_v"], MeasureError)
    assert isinstance(figures["band_high_v"], MeasureError)


def test_regulator_current_keeps_its_sign():
    vectors = regulated_vectors()
    vectors["vreg#branch"] = -vectors["vreg#branch"]
    assert report.regulated(vectors, CASE)["regulator_na"] == pytest.approx(-15.0, abs=0.01)


def test_efficiency_over_a_clock_that_never_holds():
    vectors = regulated_vectors()
    vectors["xdut.osc"], _ = burst_clock(TIME, [(0.0, 1e-3 + STEP)])
    vectors["vpin#branch"] = numpy.full_like(TIME, -2e-6)
    vectors["vout"] = numpy.full_like(TIME, 1.2)
    figures = report.regulated(vectors, CASE)
    assert figures["efficiency_0u25_pct"] == pytest.approx(100 * 1.2 * 0.25 / 0.8, rel=1e-4)
    assert figures["bursts_0u05"] == 1


def test_efficiency_needs_whole_regulation_cycles():
    vectors = regulated_vectors()
    vectors["xdut.osc"], _ = burst_clock(TIME, [(0.0, 60e-6), (150e-6, 170e-6), (310e-6, 450e-6)])
    assert "no whole regulation cycle" in str(report.regulated(vectors, CASE)["efficiency_0u25_pct"])


def test_regulated_missing_vectors_and_short_runs():
    vectors = regulated_vectors()
    del vectors["xdut.osc"], vectors["vreg#branch"]
    figures = report.regulated(vectors, CASE)
    assert "osc" in str(figures["efficiency_0u25_pct"]) and "osc" in str(figures["bursts_0u05"])
    assert "vreg" in str(figures["regulator_na"])
    assert figures["low_0u25_v"] == pytest.approx(1.05, abs=5e-5)

    short = {name: values[:80001] for name, values in regulated_vectors().items()}
    figures = report.regulated(short, CASE)
    for name in ("low_0u05_v", "high_mean_0u05_v", "bursts_0u05", "step_low_v", "step_low_mean_v"):
        assert "outside the samples" in str(figures[name]), name
    assert figures["high_2u_v"] == pytest.approx(1.04, abs=5e-5)


def test_regulated_run_that_stops_a_rounding_error_short():
    vectors = regulated_vectors()
    vectors["time"] = TIME * (1 - 1e-14)
    assert report.regulated(vectors, CASE)["step_low_v"] == pytest.approx(1.0, abs=5e-5)
    vectors["time"] = TIME * (1 - 1e-6)
    assert "outside the samples" in str(report.regulated(vectors, CASE)["step_low_v"])


def test_regulated_no_start_and_garbled_samples():
    vectors = regulated_vectors()
    vectors["vout"] = numpy.full_like(TIME, -1.04)
    figures = report.regulated(vectors, CASE)
    assert all(isinstance(value, MeasureError) and "no start" in str(value) for value in figures.values())
    vectors = regulated_vectors()
    vectors["vout"][400] = numpy.nan
    assert "NaN" in str(report.regulated(vectors, CASE)["low_0u25_v"])


@pytest.mark.parametrize("change, message", [
    (("from_2u=350u", ""), "no .param from_2u"),
    (("to_0u25=300u", "to_0u25=3OOu"), "not a plain number"),
    (("t_end=1m", "t_end=0.8m"), "window step"),
])
def test_regulated_deck_windows_must_read(tmp_path, change, message):
    deck = tmp_path / "regulated.spice"
    deck.write_text(CASE.read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        report.regulated(regulated_vectors(), deck)
    with pytest.raises(MeasureError, match="no such deck"):
        report.regulated(regulated_vectors(), tmp_path / "none.spice")


def test_deck_times_and_scales():
    times = report.deck_seconds(CASE, ["t_end", "from_0u05", "to_0u05", "t_edge"])
    assert times == pytest.approx({"t_end": 1e-3, "from_0u05": 500e-6, "to_0u05": 900e-6, "t_edge": 20e-9})


def test_the_regulated_deck_orders_its_windows_and_saves_what_is_read():
    deck = BENCHES / "regulated.spice"
    windows = report.regulated_windows(deck)
    steps = report.deck_seconds(deck, ["t_2u", "t_0u05", "t_step", "t_end"])
    order = [*windows["0u25"], steps["t_2u"], *windows["2u"], steps["t_0u05"], *windows["0u05"], *windows["step"]]
    assert order == sorted(order)
    assert windows["step"] == (steps["t_step"], steps["t_end"])
    text = deck.read_text()
    written = re.search(r"(?m)^write regulated\.raw (.*)$", text)[1].split()
    assert set(written) == {"vout", "vpd", "xdut.osc", "vpin#branch", "vload#branch", "vreg#branch"}


def test_main_prints_the_regulated_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(report, "REGULATED_DECK", CASE)
    vectors = regulated_vectors()
    del vectors["vreg#branch"]
    raw.write(tmp_path / "regulated.raw", {"time": vectors.pop("time"), **vectors})
    report.main(["regulated", str(tmp_path / "regulated.raw")])
    printed = capsys.readouterr().out
    assert "* regulator_na not measured: vector vreg#branch" in printed
    assert re.search(r"(?m)^bursts_0u05 = 5$", printed)
    assert re.search(r"(?m)^step_low_v = 1(\.0+)?$", printed)


# regulated at full light

def light_vectors(order=1):
    time = TIME
    deep, shallow = (500e-6, 700e-6)[::order]
    vout = numpy.minimum(1.1, 1.1 * time / 300e-6) + pulse(time, 350e-6, 5e-6, 0.3)
    vout -= pulse(time, deep, 1e-6, 0.06) + pulse(time, shallow, 4e-6, 0.03)
    vout += pulse(time, 900e-6, 1e-6, 0.05)
    return {"time": time, "vout": vout}


@pytest.mark.parametrize("order", [1, -1])
def test_light_regulated_after_the_start_up(order):
    figures = report.light_regulated(light_vectors(order))
    assert figures["low_0u25_v"] == pytest.approx(1.04, abs=5e-5)
    assert figures["high_0u25_v"] == pytest.approx(1.15, abs=5e-5)
    assert figures["low_mean_0u25_v"] == pytest.approx(1.1 - 0.03 * 4 / 5, abs=5e-5)
    assert figures["high_mean_0u25_v"] == pytest.approx(1.1 + 0.05 / 5, abs=5e-5)
    assert report.light_regulated(light_vectors(), after=200e-6)["high_0u25_v"] == pytest.approx(1.4, abs=5e-5)


def test_light_regulated_short_run_and_no_start():
    short = {name: values[:40201] for name, values in light_vectors().items()}
    figures = report.light_regulated(short)
    assert "shorter" in str(figures["low_mean_0u25_v"])
    early = {name: values[:30001] for name, values in light_vectors().items()}
    assert "outside the samples" in str(report.light_regulated(early)["low_0u25_v"])
    dead = {"time": TIME, "vout": numpy.full_like(TIME, -0.2)}
    assert all("no start" in str(value) for value in report.light_regulated(dead).values())
    with pytest.raises(MeasureError, match="time"):
        report.light_regulated({"vout": TIME})


def test_regulated_start_reads_both_crossings():
    time = numpy.linspace(0, 1e-3, 10001)
    figures = report.BENCHES["cold_start_regulated"]({"time": time, "vout": 1000 * time})
    assert figures == pytest.approx({"t_0v7_us": 700.0, "t_0v6_us": 600.0}, rel=1e-3)
