"""Tests of the bench measurements against waveforms with known answers"""

import numpy as np
import pytest

from meas import conversion, figures, post
from meas.waves import MeasureError, crossings, read, read_events
from synthetic import PERIOD, VDD, Bench, write, write_events

LSB = PERIOD / 32
IDEALS = [16.5, 20, 24, 32, 40, 44, 47.5]


def code_bench(codes, **flags):
    bench = Bench()
    for number, (ideal, code) in enumerate(zip(IDEALS, codes)):
        bench.add(10 + 56 * number, ideal * LSB, code, **(flags if number == 3 else {}))
    return bench


def figures_of(bench, name, tmp_path):
    path = write(bench.waves(), tmp_path / "waves.txt")
    function, needed = post.BENCHES[name]
    if name in ("code", "stretch", "ripple"):
        events = read_events(write_events(bench, tmp_path / "events.vcd"), post.EVENTS)
        return function(read(path, needed), VDD, events)
    return function(read(path, needed), VDD)


def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_interval_and_code_of_each_conversion(tmp_path):
    bench = code_bench([16, 20, 26, 32, 40, 44, 48])
    found = conversion.find(read(write(bench.waves(), tmp_path / "w.txt"), conversion.NEEDED), VDD)
    assert [one.code for one in found] == [16, 20, 26, 32, 40, 44, 48]
    assert [one.ideal for one in found] == pytest.approx(IDEALS, abs=1e-3)


def test_code_errors_known_answer(tmp_path):
    # One code is 2 LSB high at 24 LSB; after the fit through 16.5 -> 16 and 47.5 -> 48 it reads 2.1875 LSB out
    values = figures_of(code_bench([16, 20, 26, 32, 40, 44, 48]), "code", tmp_path)
    assert values["raw_error_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert values["error_lsb"] == pytest.approx(2.1875, abs=1e-3)


def test_code_errors_worst_in_either_order(tmp_path):
    early = figures_of(code_bench([16, 21, 24, 32, 40, 47, 48]), "code", tmp_path)
    late = figures_of(code_bench([16, 23, 24, 32, 40, 45, 48]), "code", tmp_path)
    assert early["raw_error_lsb"] == pytest.approx(3.0, abs=1e-3)
    assert late["raw_error_lsb"] == pytest.approx(3.0, abs=1e-3)


def test_code_with_a_flag_is_no_measurement(tmp_path):
    with pytest.raises(MeasureError, match="OVF"):
        figures_of(code_bench([16, 20, 24, 56, 40, 44, 48], ovf=1), "code", tmp_path)


def test_stretch_known_answer(tmp_path):
    for stretch in (32.0, 30.0):
        bench = Bench(stretch=stretch).add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45)
        assert figures_of(bench, "stretch", tmp_path)["factor"] == pytest.approx(stretch, rel=1e-3)


def test_missing_crossing_fails(tmp_path):
    bench = Bench().add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45, crosses=False)
    with pytest.raises(MeasureError, match="never rose"):
        figures_of(bench, "stretch", tmp_path)


def ripple_bench(shifts):
    bench = Bench().add(10, PERIOD, 32)
    for number, shift in enumerate(shifts, 1):
        bench.add(10 + 48 * number, PERIOD, 32, cross_shift=shift)
    return bench


def test_ripple_shift_known_answer_in_either_order(tmp_path):
    # Crossing shifts of +1.28 ns and -2.56 ns are +40 ps and -80 ps at the input
    for shifts in ([1.28e-9, -2.56e-9], [-2.56e-9, 1.28e-9]):
        assert figures_of(ripple_bench(shifts), "ripple", tmp_path)["shift_ps"] == pytest.approx(80, abs=0.2)


def test_ripple_needs_a_quiet_reference_and_rippled_runs(tmp_path):
    bench = ripple_bench([0.0, 0.0])
    columns = bench.waves()
    events = read_events(write_events(bench, tmp_path / "events.vcd"), post.EVENTS)
    columns["vdd_src"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError, match="not the 50 mV ripple"):
        post.ripple(columns, VDD, events)
    columns["vdd_src"] = VDD + 25e-3 * np.sign(np.sin(columns["time"] * 2 * np.pi * 20e6))
    with pytest.raises(MeasureError, match="not a quiet supply"):
        post.ripple(columns, VDD, events)


def test_ripple_needs_equal_intervals(tmp_path):
    bench = Bench().add(10, PERIOD, 32).add(60, 0.9 * PERIOD, 29)
    with pytest.raises(MeasureError, match="another interval"):
        figures_of(bench, "ripple", tmp_path)


def test_supply_current_is_time_weighted(tmp_path):
    bench = Bench()
    for number in range(4):
        bench.add(10 + 30 * number, 0.5 * PERIOD + 60e-12, 16)
    columns = bench.waves()
    start, end = 10 * PERIOD - 0.5 * PERIOD - 60e-12, None
    # A current rising linearly through the run, sampled ten times as densely in its first half
    time = columns["time"]
    keep = (time < time[-1] / 2) | (np.arange(len(time)) % 10 == 0)
    columns = {name: value[keep] for name, value in columns.items()}
    columns["i_vdd"] = 100e-6 * columns["time"] / columns["time"][-1]
    found = conversion.find(columns, VDD)
    start, end = found[0].capture, found[-1].done
    expected = 100e-6 * (start + end) / 2 / columns["time"][-1]
    assert figures.window_mean(columns, "i_vdd", start, end) == pytest.approx(expected, rel=1e-3)
    values = post.supply(columns, VDD)
    assert values["idd_ua"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_idle_after_waits_for_the_slowest_condition():
    time = np.arange(0, 40 * PERIOD, 10e-12)
    clock = (np.mod(time, PERIOD) < PERIOD / 2) * VDD
    base = {"time": time, "clk_src": clock, "done": np.full_like(time, VDD), "rst": np.full_like(time, VDD),
            "ramp": np.full_like(time, 1.1), "vstart": np.full_like(time, 1.1)}
    capture = 2 * PERIOD + 1e-9
    # VSTART off by 5 mV until 12 cycles, RAMP off until 20; then the other way round
    for slow, fast in (("ramp", "vstart"), ("vstart", "ramp")):
        waves = dict(base)
        waves[fast] = base[fast] + 5e-3 * (time < 12 * PERIOD)
        waves[slow] = base[slow] + 5e-3 * (time < 20 * PERIOD)
        cycles = figures.idle_after(waves, VDD, capture, time[-1], 1.1)
        assert cycles == pytest.approx((21 * PERIOD - PERIOD / 4 - capture) / PERIOD, abs=0.01)


def test_idle_never_reached_fails():
    time = np.arange(0, 20 * PERIOD, 10e-12)
    waves = {"time": time, "clk_src": (np.mod(time, PERIOD) < PERIOD / 2) * VDD, "done": np.zeros_like(time),
             "rst": np.full_like(time, VDD), "ramp": np.full_like(time, 1.1), "vstart": np.full_like(time, 1.1)}
    with pytest.raises(MeasureError, match="not idle"):
        figures.idle_after(waves, VDD, PERIOD, time[-1], 1.1)


def test_missing_file_fails(tmp_path):
    assert post.main(["code", "--waves", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(cap_src)\n 0.0 0.0\n 1e-9 garbage\n 2e-9 1.0\n")
    with pytest.raises(MeasureError, match="not numbers"):
        read(path)
    assert post.main(["code", "--waves", str(path), "--vdd", "1.8"]) == 1


def test_missing_column_fails(tmp_path):
    columns = code_bench([16, 20, 24, 32, 40, 44, 48]).waves()
    del columns["done"]
    path = write(columns, tmp_path / "waves.txt")
    assert post.main(["code", "--waves", str(path), "--vdd", "1.8"]) == 1


def test_main_prints_figures(tmp_path, capsys):
    bench = code_bench([16, 20, 26, 32, 40, 44, 48])
    path = write(bench.waves(), tmp_path / "waves.txt")
    write_events(bench, tmp_path / "events.vcd")
    assert post.main(["code", "--waves", str(path), "--vdd", "1.8"]) == 0
    assert "raw_error_lsb = 2" in capsys.readouterr().out


def test_bridge_lag_known_answer(tmp_path):
    for lag in (0.0, 0.6e-12):
        bench = Bench(lag=lag).add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45)
        columns = bench.waves()
        events = read_events(write_events(bench, tmp_path / "events.vcd"), post.EVENTS)
        found = conversion.find(columns, VDD)
        assert figures.check_lags(figures.bridge_lags(columns, events, VDD, found)) == pytest.approx(lag, abs=0.05e-12)


def test_late_bridge_fails(tmp_path):
    bench = Bench(lag=3e-12).add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45)
    with pytest.raises(MeasureError, match="off its receiver crossing"):
        figures_of(bench, "stretch", tmp_path)


def test_missing_or_garbled_events_fail(tmp_path):
    bench = Bench().add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45)
    waves = write(bench.waves(), tmp_path / "waves.txt")
    assert post.main(["stretch", "--waves", str(waves), "--vdd", "1.8"]) == 1
    path = write_events(bench, tmp_path / "events.vcd")
    assert post.main(["stretch", "--waves", str(waves), "--vdd", "1.8"]) == 0
    path.write_text(path.read_text().replace("#", "#x", 3))
    with pytest.raises(MeasureError, match="not a time"):
        read_events(path)
    path.write_text(path.read_text().replace("xdut.clk_d", "xdut.other"))
    with pytest.raises(MeasureError):
        read_events(path, post.EVENTS)


def test_stop_on_another_edge_fails(tmp_path):
    bench = Bench(stop_shift=-PERIOD).add(10, 1.4 * PERIOD, 45)
    with pytest.raises(MeasureError, match="another clock edge"):
        conversion.find(bench.waves(), VDD)
