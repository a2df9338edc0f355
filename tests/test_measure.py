import numpy
import pytest

from measure import MeasureError, cycles, netlist, raw, report, stress

PERIOD = 5e-6


def square(time, period=PERIOD, duty=0.5, low=0.0, high=1.0):
    return numpy.where((time % period) < duty * period, high, low)


def test_raw_round_trip(tmp_path):
    time = numpy.linspace(0, 1e-6, 11)
    raw.write(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time})
    vectors = raw.read(tmp_path / "a.raw")
    assert numpy.allclose(vectors["v(out)"], 2 * time)


@pytest.mark.parametrize("content", [b"", b"Title: x\nNo. Variables: 2\n", b"Title: x\nNo. Points: 3\nBinary:\n\x00"])
def test_raw_garbled(tmp_path, content):
    (tmp_path / "bad.raw").write_bytes(content)
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "bad.raw")


def test_raw_missing_and_truncated(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        raw.read(tmp_path / "none.raw")
    raw.write(tmp_path / "a.raw", {"time": numpy.arange(10.0), "x": numpy.arange(10.0)})
    (tmp_path / "a.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        raw.read(tmp_path / "a.raw")


def test_crossings_direction():
    time = numpy.linspace(0, 1, 1001)
    values = numpy.sin(2 * numpy.pi * time)
    assert numpy.allclose(cycles.crossings(time, values, 0.5, 1), [1 / 12], atol=1e-4)
    assert numpy.allclose(cycles.crossings(time, values, 0.5, -1), [5 / 12], atol=1e-4)
    with pytest.raises(MeasureError):
        cycles.crossings(time, values, 0.5, 0)


def test_last_cycles_spans_fifty_periods():
    time = numpy.linspace(0, 69.5 * PERIOD, 69 * 400 + 201)
    start, end = cycles.last_cycles(time, square(time, duty=0.3))
    assert end - start == pytest.approx(50 * PERIOD, rel=1e-3)
    assert end == pytest.approx(69 * PERIOD, abs=PERIOD / 100)


def test_last_cycles_too_few():
    time = numpy.linspace(0, 20 * PERIOD, 8001)
    with pytest.raises(MeasureError, match="rising clock edges"):
        cycles.last_cycles(time, square(time))


def test_mean_of_known_duty():
    time = numpy.linspace(0, 10 * PERIOD, 100001)
    values = square(time, duty=0.25, low=1.0, high=1.5)
    assert cycles.mean(time, values, 0, 10 * PERIOD) == pytest.approx(1.125, abs=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        cycles.mean(time, values, 0, 11 * PERIOD)


def test_mean_rejects_nan_and_backward_time():
    with pytest.raises(MeasureError):
        cycles.mean([0, 1, 2], [0, numpy.nan, 1], 0, 2)
    with pytest.raises(MeasureError):
        cycles.mean([0, 2, 1], [0, 1, 1], 0, 1)


def test_efficiency_orders():
    assert cycles.efficiency_pct(2.0, 4.0) == pytest.approx(50.0)
    assert cycles.efficiency_pct(4.0, 2.0) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        cycles.efficiency_pct(2.0, -4.0)


def gate_and_plate(gate_fall, plate_edge):
    time = numpy.linspace(0, 4e-6, 40001)
    drive = numpy.where(time < gate_fall, 1.0, 0.0)
    plate = numpy.where(time < plate_edge, -0.4, 0.0)
    return time, drive, plate


def test_dead_time_margin_positive():
    time, drive, plate = gate_and_plate(1.0e-6, 1.25e-6)
    margin = cycles.dead_time_margin(time, drive, plate, 0.3, 0, 4e-6)
    assert margin == pytest.approx(250e-9, abs=2e-9)


def test_dead_time_margin_negative_when_plate_moves_first():
    time, drive, plate = gate_and_plate(1.25e-6, 1.0e-6)
    margin = cycles.dead_time_margin(time, drive, plate, 0.3, 0, 4e-6)
    assert margin == pytest.approx(-250e-9, abs=2e-9)


def test_worst_pair_in_both_orders():
    first = {("a", "b"): 1.2, ("a", "c"): 1.9, ("b", "c"): 0.4}
    second = {("a", "b"): 1.9, ("a", "c"): 1.2, ("b", "c"): 0.4}
    assert stress.worst(first) == (("a", "c"), 1.9)
    assert stress.worst(second) == (("a", "b"), 1.9)
    with pytest.raises(MeasureError):
        stress.worst({})
    with pytest.raises(MeasureError):
        stress.worst({("a", "b"): float("nan")})


def test_spans_of_known_signals():
    time = numpy.linspace(0, 1e-6, 1001)
    vectors = {"time": time, "v(a)": 0.8 * numpy.sin(2e6 * numpy.pi * time), "b": -0.8 * numpy.sin(2e6 * numpy.pi * time)}
    found = stress.spans(vectors, {("a", "b"): [], ("0", "a"): []}, 0, 1e-6)
    assert found[("a", "b")] == pytest.approx(1.6, rel=1e-3)
    assert found[("0", "a")] == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(MeasureError, match="not saved"):
        stress.spans(vectors, {("a", "z"): []}, 0, 1e-6)


CELLS = """
.subckt inner vpd gnd a y
XMN y a vpd vpd sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 y gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwire_y y gnd 1f
.ends
.subckt outer vpd gnd in out
x1 vpd gnd in mid inner
x2 vpd gnd mid
+ out inner
.ends
"""


def test_flatten_names_nets_as_ngspice():
    subcircuits, top = netlist.parse(CELLS + "xdut vpd 0 clk vout outer\n")
    found = {name: nets for name, _, nets in netlist.devices(subcircuits, top)}
    assert found["xdut.x1.xmn"] == ["xdut.mid", "clk", "vpd", "vpd"]
    assert found["xdut.x2.xmn"] == ["vout", "xdut.mid", "vpd", "vpd"]
    assert found["xdut.x2.xc1"] == ["vout", "0"]
    table = netlist.pairs(netlist.devices(subcircuits, top))
    assert ("0", "vout") in table and ("vpd", "vpd") not in table
    assert "0" not in netlist.save_names(table)


def test_flatten_rejects_ideal_elements_and_unknown_cells():
    with pytest.raises(MeasureError, match="neither"):
        netlist.devices(*netlist.parse(".subckt bad a b\nV1 a b 1\n.ends\nx1 p q bad\n"))
    with pytest.raises(MeasureError, match="not in the netlist"):
        netlist.devices(*netlist.parse(".subckt bad a b\nx1 a b missing\n.ends\nx1 p q bad\n"))
    with pytest.raises(MeasureError, match="ports"):
        netlist.devices(*netlist.parse(CELLS + "xdut vpd 0 clk outer\n"))
    with pytest.raises(MeasureError, match="no .ends"):
        netlist.parse(".subckt open a b\n")


def steady_vectors(input_current, period=PERIOD):
    time = numpy.linspace(0, 60 * period, 60 * 2000 + 1)
    ripple = 0.01 * square(time, period)
    return {"time": time, "xdut.osc": square(time, period), "vout": 1.0 + ripple - 0.005,
            "gate": square(time - 0.05 * period, period, duty=0.4), "plate": square(time, period, low=-0.4, high=0.0),
            "vpd": numpy.full_like(time, -0.4), "vpin#branch": numpy.full_like(time, input_current),
            "vload#branch": numpy.full_like(time, 2e-6), "xdut.vaux": numpy.full_like(time, 1.1),
            "xdut.v2": numpy.full_like(time, 0.75)}


def test_steady_figures_and_signs():
    figures = report.steady(steady_vectors(-10e-6), [("gate", "0", "plate")])
    assert figures["dead_time_ns"] == pytest.approx(250.0, abs=5.0)
    assert figures["vout_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(50.0, rel=1e-2)
    assert figures["f_khz"] == pytest.approx(200.0, rel=1e-3)
    reversed_input = report.steady(steady_vectors(+10e-6), [("gate", "0", "plate")])
    assert isinstance(reversed_input["efficiency_pct"], MeasureError)
    assert "not positive" in str(reversed_input["efficiency_pct"])
    assert reversed_input["vout_v"] == pytest.approx(1.0, abs=1e-3)


def test_report_needs_its_vectors(tmp_path, capsys):
    vectors = steady_vectors(-10e-6)
    del vectors["vload#branch"]
    assert "vload" in str(report.steady(vectors, [])["efficiency_pct"])
    assert "xcore" in str(report.steady(steady_vectors(-10e-6))["dead_time_ns"])
    del vectors["xdut.osc"]
    with pytest.raises(MeasureError, match="osc"):
        report.steady(vectors, [])
    with pytest.raises(MeasureError, match="usage"):
        report.main(["nothing"])


def test_crossing_figures_name_and_time():
    time = numpy.linspace(0, 1e-3, 10001)
    vectors = {"time": time, "vout": 1000 * time}
    assert report.BENCHES["cold_start"](vectors) == pytest.approx({"t_0v7_us": 700.0, "t_0v6_us": 600.0}, rel=1e-3)
    assert report.BENCHES["full_light"](vectors) == pytest.approx({"t_0v9_us": 900.0}, rel=1e-3)


def test_crossing_never_reached_gives_no_figure(capsys):
    time = numpy.linspace(0, 1e-3, 101)
    assert report.BENCHES["cold_start"]({"time": time, "vout": 0.65 * time / 1e-3}) == pytest.approx({"t_0v6_us": 923.08}, rel=1e-3)
    assert "never reached 0.7 V" in capsys.readouterr().out


def test_overhead_counts_all_but_the_core_plus_lc2():
    time = numpy.linspace(0, 60 * PERIOD, 60 * 200 + 1)
    flat = numpy.ones_like(time)
    vectors = {"time": time, "xdut.osc": square(time), "vout": 1.0 * flat, "vpd_pin": -0.4 * flat,
               "vpin#branch": -10e-6 * flat, "xcore:vpd#branch": -8e-6 * flat, "xcore:vdrv#branch": 0.1e-6 * flat}
    figures = report.overhead(vectors)
    assert figures["power_uw"] == pytest.approx(0.4 * 2 + 0.1, rel=1e-6)
    assert figures["input_uw"] == pytest.approx(4.0, rel=1e-6)


def test_vector_names_as_ngspice_writes_them():
    vectors = {"v(xdut.osc)": numpy.zeros(2), "i(vload)": numpy.ones(2)}
    assert raw.vector(vectors, "xdut.osc") is vectors["v(xdut.osc)"]
    assert raw.vector(vectors, "vload#branch") is vectors["i(vload)"]
    with pytest.raises(MeasureError, match="vout"):
        raw.vector(vectors, "vout")


def test_clock_frequency_of_last_cycles():
    time = numpy.linspace(0, 12 * PERIOD, 12 * 400 + 1)
    slow = numpy.where(time < 4 * PERIOD, square(time, 2 * PERIOD), square(time))
    assert report.clock({"time": time, "osc": slow})["f_khz"] == pytest.approx(200.0, rel=1e-3)


def test_dead_time_ignores_a_dip_while_the_switch_conducts():
    time, drive, plate = gate_and_plate(1.0e-6, 1.25e-6)
    drive = numpy.where((time > 2.0e-6) & (time < 3.0e-6), 1.0, drive)
    plate = numpy.where((time > 2.0e-6) & (time < 2.2e-6), plate - 0.08, plate)
    margin = cycles.dead_time_margin(time, drive, plate, 0.3, 0, 4e-6)
    assert margin == pytest.approx(250e-9, abs=2e-9)


def test_main_prints_missing_figures_as_comments(tmp_path, capsys):
    vectors = steady_vectors(+10e-6)
    raw.write(tmp_path / "steady.raw", {"time": vectors.pop("time"), **vectors})
    report.main(["steady", str(tmp_path / "steady.raw")])
    printed = capsys.readouterr().out
    assert "* efficiency_pct not measured: input power" in printed
    vout = [line for line in printed.splitlines() if line.startswith("vout_v = ")]
    assert len(vout) == 1 and float(vout[0].split("=")[1]) == pytest.approx(1.0, abs=1e-3)


def test_stress_deck_saves_every_terminal_net(tmp_path):
    from measure import stress_bench
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = tmp_path / "deck.spice"
    deck.write_text("title\nxdut vpd 0 clk vout outer\n.control\ntran 1n 1u\nwrite stress.raw\n.endc\n.end\n")
    text, table = stress_bench.build(deck, tmp_path / "header.spice", cells)
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1].endswith("header.spice") and lines[2].endswith("cells.spice")
    saved = " ".join(line for line in lines if line.startswith(".save"))
    assert all(f"v({net})" in saved for net in ("vout", "xdut.mid", "clk", "vpd"))
    assert lines.index(".control") > max(index for index, line in enumerate(lines) if line.startswith(".save"))
    assert ("vout", "xdut.mid") in table


def test_stress_bench_refuses_what_it_cannot_run(tmp_path, monkeypatch):
    from measure import stress_bench
    deck = tmp_path / "deck.spice"
    deck.write_text("title\nxdut vpd 0 clk vout outer\n.end\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasureError, match="no .control"):
        stress_bench.build(deck, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasureError, match="no such file"):
        stress_bench.build(tmp_path / "none.spice", tmp_path / "header.spice", tmp_path / "cells.spice")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        stress_bench.main([str(deck), "xdut.osc"])


def dip(time, start, width, depth=0.5):
    return numpy.where((time > start) & (time < start + width), 1.0 - depth, 1.0)


def test_lowest_mean_finds_a_dip_early_or_late():
    time = numpy.linspace(0, 1e-3, 100001)
    clock = square(time)
    for start in (350e-6, 900e-6):
        values = dip(time, start, 5 * PERIOD)
        assert cycles.lowest_mean(time, values, clock, 10, 300e-6) == pytest.approx(0.75, abs=2e-3)
    both = numpy.minimum(dip(time, 400e-6, 2 * PERIOD), dip(time, 800e-6, 4 * PERIOD))
    assert cycles.lowest_mean(time, both, clock, 10, 300e-6) == pytest.approx(0.8, abs=2e-3)
    reversed_order = numpy.minimum(dip(time, 400e-6, 4 * PERIOD), dip(time, 800e-6, 2 * PERIOD))
    assert cycles.lowest_mean(time, reversed_order, clock, 10, 300e-6) == pytest.approx(0.8, abs=2e-3)


def test_lowest_mean_ignores_the_start_up_and_needs_cycles():
    time = numpy.linspace(0, 1e-3, 100001)
    values = dip(time, 100e-6, 10 * PERIOD)
    assert cycles.lowest_mean(time, values, square(time), 10, 300e-6) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="rising clock edges after"):
        cycles.lowest_mean(time, values, square(time), 10, 960e-6)
    with pytest.raises(MeasureError):
        cycles.lowest_mean(time, values[:-1], square(time), 10, 300e-6)


def test_light_loaded_and_no_start():
    time = numpy.linspace(0, 1e-3, 100001)
    vectors = {"time": time, "xdut.osc": square(time), "vout": 1.1 * dip(time, 600e-6, 5 * PERIOD, 0.2)}
    assert report.light_loaded(vectors)["vout_min_v"] == pytest.approx(1.1 * 0.9, abs=2e-3)
    dead = {"time": time, "xdut.osc": square(time), "vout": numpy.full_like(time, -1.04)}
    assert "no start" in str(report.light_loaded(dead)["vout_min_v"])
    assert "no start" in str(report.power_up(dead)["vout_v"])
    steady = steady_vectors(-10e-6)
    steady["vout"] = numpy.full_like(steady["time"], -1.04)
    figures = report.steady(steady, [("gate", "0", "plate")])
    assert "no start" in str(figures["vout_v"]) and "no start" in str(figures["efficiency_pct"])
    del vectors["xdut.osc"]
    assert "osc" in str(report.light_loaded(vectors)["vout_min_v"])


PDBOOST = """
.subckt inner a b
Xm a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
.subckt pdboost vpd gnd vout en
xfirst vpd mid inner
xsecond mid vout inner
xthird en gnd inner
.ends pdboost
"""


def test_inline_places_the_top_cell_at_the_top(tmp_path):
    from measure import deck
    text = "title\n" + PDBOOST + "vpin vpd vpd_pin 0\nxdut vpd_pin 0 out 0 pdboost\n.probe i(xsecond:2)\n.end"
    lines = deck.inline(text, "pdboost").splitlines()
    assert "xfirst vpd_pin xdut.mid inner" in lines
    assert "xsecond xdut.mid out inner" in lines
    assert "xthird 0 0 inner" in lines
    assert not any(line.startswith("xdut") or "subckt pdboost" in line for line in lines)
    assert lines.index("vpin vpd vpd_pin 0") < lines.index("xfirst vpd_pin xdut.mid inner")
    assert ".subckt inner a b" in lines


def test_inline_and_overhead_bench_refuse_what_they_cannot_run(tmp_path, monkeypatch):
    from measure import deck, overhead_bench
    with pytest.raises(MeasureError, match="2 instances"):
        deck.inline("t\n" + PDBOOST + "x1 a 0 b 0 pdboost\nx2 c 0 d 0 pdboost\n", "pdboost")
    with pytest.raises(MeasureError, match="does not define"):
        deck.inline("t\nx1 a 0 b 0 pdboost\n", "pdboost")
    with pytest.raises(MeasureError, match="not a subcircuit instance"):
        deck.inline("t\n.subckt pdboost a b c d\nr1 a b 1k\n.ends\nx1 a 0 b 0 pdboost\n", "pdboost")
    bench = tmp_path / "overhead.spice"
    bench.write_text("title\n" + PDBOOST + "xdut vpd 0 out 0 pdboost\n.control\nwrite overhead.raw\n.endc\n")
    with pytest.raises(MeasureError, match="no .probe"):
        overhead_bench.build(bench, tmp_path / "header.spice", tmp_path / "cells.spice")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        overhead_bench.main([str(bench)])


def test_energy_of_known_power():
    time = numpy.linspace(0.0, 10e-6, 1001)
    power = numpy.where(time < 5e-6, 2e-6, 0.0)
    assert cycles.energy(time, power, 0.0, 10e-6) == pytest.approx(10e-12, rel=0.01)
    assert cycles.energy(time, 2e-6 * time / 10e-6, 0.0, 10e-6) == pytest.approx(10e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        cycles.energy(time, power, 0.0, 20e-6)


def test_peak_to_peak_of_a_sine_in_its_window():
    time = numpy.linspace(0.0, 20e-6, 4001)
    values = 1.0 + 0.005 * numpy.sin(2 * numpy.pi * time / 5e-6) + numpy.where(time < 10e-6, -0.5, 0.0)
    assert cycles.peak_to_peak(time, values, 10.5e-6, 20e-6) == pytest.approx(0.010, rel=0.01)
    assert cycles.peak_to_peak(time, values, 0.0, 20e-6) > 0.5
    with pytest.raises(MeasureError):
        cycles.peak_to_peak(time, values, 10e-6, 30e-6)
    with pytest.raises(MeasureError):
        cycles.peak_to_peak(time, numpy.full_like(time, numpy.nan), 0.0, 10e-6)
