"""Tests of the bench measurements against waveforms with known answers"""

import numpy as np
import pytest

from meas import conversion, figures, post, ripple, runs
from meas.waves import MeasureError, crossings, read
from synthetic import PERIOD, VDD, Bench, write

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


def test_code_offset_known_answer(tmp_path):
    # Codes of round(32 dt/T) sit on the ideal line; one lower, one under it; one higher, one over it
    for shift in (0, -1, 1):
        codes = [round(ideal) + shift for ideal in IDEALS]
        assert figures_of(code_bench(codes), "code", tmp_path)["offset_lsb"] == pytest.approx(shift, abs=1e-3)
    # Half an LSB over at both ends only: a seventh of an LSB
    assert figures_of(code_bench([17, 20, 24, 32, 40, 44, 48]), "code", tmp_path)["offset_lsb"] == pytest.approx(1 / 7, abs=1e-3)


def test_code_with_a_flag_is_no_measurement(tmp_path):
    with pytest.raises(MeasureError, match="OVF"):
        figures_of(code_bench([16, 20, 24, 56, 40, 44, 48], ovf=1), "code", tmp_path)


def test_stretch_known_answer(tmp_path):
    for stretch in (32.0, 30.0):
        bench = Bench(stretch=stretch).add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45)
        assert figures_of(bench, "stretch", tmp_path)["factor"] == pytest.approx(stretch, rel=1e-3)


SIDE = 20e-12
SHORTEST = PERIOD / 2 + SIDE        # 16.1 LSB
LONGEST = 1.5 * PERIOD - SIDE       # 47.9 LSB


def short_bench(codes=(16, 48), **flags):
    return Bench().add(10, SHORTEST, codes[0], **flags).add(80, LONGEST, codes[1])


def test_short_bench_known_answer(tmp_path):
    values = figures_of(short_bench(), "short", tmp_path)
    assert values["shortest_code"] == 16 and values["longest_code"] == 48
    assert values["raw_error_lsb"] == pytest.approx(0.1024, abs=1e-3)


def test_short_bench_error_of_either_conversion(tmp_path):
    assert figures_of(short_bench((19, 48)), "short", tmp_path)["raw_error_lsb"] == pytest.approx(2.8976, abs=1e-3)
    assert figures_of(short_bench((16, 45)), "short", tmp_path)["raw_error_lsb"] == pytest.approx(2.8976, abs=1e-3)


def test_short_bench_capture_taken_at_the_wrong_edge_fails(tmp_path):
    # The capture after the falling edge taken at it: STOP rises a period before the E0 that the bench expects
    with pytest.raises(MeasureError, match="another clock edge"):
        figures_of(Bench(stop_shift=-PERIOD).add(10, LONGEST, 16), "short", tmp_path)
    # A capture that is not 20 ps from its edge
    with pytest.raises(MeasureError, match="not 20 ps from a falling edge"):
        figures_of(Bench().add(10, SHORTEST + 60e-12, 16).add(80, LONGEST, 48), "short", tmp_path)


def test_short_bench_with_a_flag_or_one_conversion_fails(tmp_path):
    with pytest.raises(MeasureError, match="UNF"):
        figures_of(short_bench((5, 48), unf=1), "short", tmp_path)
    with pytest.raises(MeasureError, match="two conversions"):
        figures_of(Bench().add(10, SHORTEST, 16), "short", tmp_path)


def test_short_bench_without_the_ramp_fails(tmp_path):
    columns = short_bench().waves()
    del columns["ramp"]
    path = write(columns, tmp_path / "waves.txt")
    with pytest.raises(MeasureError):
        post.short(read(path, post.BENCHES["short"][1]), VDD)


def test_missing_crossing_fails(tmp_path):
    bench = Bench().add(10, 0.6 * PERIOD, 19).add(80, 1.4 * PERIOD, 45, crosses=False)
    with pytest.raises(MeasureError, match="never rose"):
        figures_of(bench, "stretch", tmp_path)


RIPPLE_SPACING = 41


def ripple_run(drifts, rippled, spacing=RIPPLE_SPACING, skip=None):
    """Eight 1.0-period conversions whose crossings move by the given drifts, with or without the ripple."""
    bench = Bench(ripple_start=(10 - 9) * PERIOD if rippled else None)
    for number, drift in enumerate(drifts):
        if number != skip:
            bench.add(10 + spacing * number, PERIOD, 32, cross_shift=drift)
    return bench


def saved(bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    write(bench.waves(), folder / "waves.txt")
    return folder


def ripple_shift(rippled, quiet, tmp_path):
    saved(rippled, tmp_path / "rippled")
    saved(quiet, tmp_path / "quiet")
    return ripple.measure(tmp_path, VDD)["shift_ps"]


HISTORY = [0.0, 1.6e-9, 1.2e-9, 0.96e-9, 0.64e-9, 0.32e-9, 0.16e-9, 0.0]


def test_ripple_history_alone_gives_no_shift(tmp_path):
    # The same drift of the crossing in both runs, as the history of earlier conversions gives
    shift = ripple_shift(ripple_run(HISTORY, True), ripple_run(HISTORY, False), tmp_path)
    assert shift == pytest.approx(0.0, abs=0.05)


def test_ripple_shift_known_answer_in_either_order(tmp_path):
    # Crossing shifts of +1.28 ns and -2.56 ns are +40 ps and -80 ps at the input, on top of the history
    for ripple_only in ([0, 1.28e-9, 0, 0, 0, -2.56e-9, 0, 0], [0, -2.56e-9, 0, 0, 0, 1.28e-9, 0, 0]):
        rippled = ripple_run([drift + extra for drift, extra in zip(HISTORY, ripple_only)], True)
        assert ripple_shift(rippled, ripple_run(HISTORY, False), tmp_path) == pytest.approx(80, abs=0.2)


def test_ripple_table_gives_each_phase_and_shift(tmp_path):
    # Captures every 41 cycles meet the ripple (falling edges at 31.25 ns + k 50 ns) at eighths 4, 5, 6, 7, 0, 1, 2, 3
    ripple_only = [0, 1.28e-9, 0, 0, 0, -2.56e-9, 0, 0]
    rippled = ripple_run([drift + extra for drift, extra in zip(HISTORY, ripple_only)], True)
    assert ripple_shift(rippled, ripple_run(HISTORY, False), tmp_path) == pytest.approx(80, abs=0.2)
    lines = (tmp_path / "shifts.csv").read_text().strip().split("\n")
    assert lines[0] == "conversion,phase_eighths,shift_ps"
    rows = [[float(field) for field in line.split(",")] for line in lines[1:]]
    assert [row[0] for row in rows] == list(range(1, 9))
    for row, eighth in zip(rows, [4, 5, 6, 7, 0, 1, 2, 3]):
        assert min(abs(row[1] - eighth), abs(row[1] - eighth - 8)) < 0.01
    assert [row[2] for row in rows] == pytest.approx([0, 40, 0, 0, 0, -80, 0, 0], abs=0.2)


def test_ripple_failure_writes_no_table(tmp_path):
    with pytest.raises(MeasureError):
        ripple_shift(ripple_run(HISTORY, True), ripple_run(HISTORY, True), tmp_path)
    assert not (tmp_path / "shifts.csv").exists()


def test_ripple_compares_conversion_by_conversion(tmp_path):
    # A ripple-free run that drifts the other way: each shift is the difference at the same conversion
    rippled = ripple_run([0, 0, 0, 0.64e-9, 0, 0, 0, 0], True)
    quiet = ripple_run([0, 0, 0, -0.64e-9, 0, 0, 0, 0], False)
    assert ripple_shift(rippled, quiet, tmp_path) == pytest.approx(40, abs=0.2)


def test_ripple_missing_run_fails(tmp_path):
    saved(ripple_run(HISTORY, True), tmp_path / "rippled")
    with pytest.raises(MeasureError, match="no such waveform file"):
        ripple.measure(tmp_path, VDD)
    assert ripple.main(["--measure", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def test_ripple_missing_conversion_fails(tmp_path):
    with pytest.raises(MeasureError, match="7"):
        ripple_shift(ripple_run(HISTORY, True), ripple_run(HISTORY, False, skip=4), tmp_path)
    with pytest.raises(MeasureError, match="not one at each"):
        ripple_shift(ripple_run(HISTORY, True, skip=4), ripple_run(HISTORY, False), tmp_path)


def test_ripple_needs_a_quiet_run_and_a_rippled_one(tmp_path):
    with pytest.raises(MeasureError, match="not a quiet supply"):
        ripple_shift(ripple_run(HISTORY, True), ripple_run(HISTORY, True), tmp_path)
    with pytest.raises(MeasureError, match="not the 50 mV ripple"):
        ripple_shift(ripple_run(HISTORY, False), ripple_run(HISTORY, False), tmp_path)


def test_ripple_needs_each_phase_once(tmp_path):
    # 40 cycles is five ripple periods, so every capture meets the same phase
    rippled, quiet = ripple_run(HISTORY, True, spacing=40), ripple_run(HISTORY, False, spacing=40)
    with pytest.raises(MeasureError, match="not at each of the eight"):
        ripple_shift(rippled, quiet, tmp_path)


def test_ripple_needs_equal_captures(tmp_path):
    rippled = ripple_run(HISTORY, True)
    rippled.conversions[3]["interval"] = 0.9 * PERIOD
    with pytest.raises(MeasureError, match="another capture or interval"):
        ripple_shift(rippled, ripple_run(HISTORY, False), tmp_path)


def history_bench(shifts, spacing=56):
    bench = Bench()
    for number, shift in enumerate(shifts):
        bench.add(10 + spacing * number, 1.5 * PERIOD - 60e-12, 48, cross_shift=shift)
    return bench


def test_history_known_answer_in_either_order(tmp_path):
    # Against the first conversion, +1.28 ns and -2.56 ns of crossing are +40 ps and -80 ps at the input
    for shifts in ([0, 1.28e-9, 0, -2.56e-9, 0], [0, -2.56e-9, 0, 1.28e-9, 0]):
        assert figures_of(history_bench(shifts), "history", tmp_path)["shift_ps"] == pytest.approx(80, abs=0.2)


def test_history_is_taken_against_the_first_conversion(tmp_path):
    # A first conversion 1.6 ns late, and four equal ones: 50 ps
    values = figures_of(history_bench([1.6e-9, 0, 0, 0, 0]), "history", tmp_path)
    assert values["shift_ps"] == pytest.approx(50, abs=0.2)


def test_history_missing_crossing_fails(tmp_path):
    bench = history_bench([0, 0, 0, 0])
    bench.conversions[2]["crosses"] = False
    with pytest.raises(MeasureError, match="never rose"):
        figures_of(bench, "history", tmp_path)


def test_history_needs_back_to_back_captures(tmp_path):
    with pytest.raises(MeasureError, match="not back to back"):
        figures_of(history_bench([0, 0, 0], spacing=62), "history", tmp_path)


def test_history_needs_repeated_conversions(tmp_path):
    with pytest.raises(MeasureError, match="found 1"):
        figures_of(history_bench([0]), "history", tmp_path)


def iref_open_waves(**flags):
    # Capture at 9 T, E0 at 10 T, crossing at 42.5 T, stop at 44 T, DONE at 48 T
    return Bench().add(10, PERIOD, 3, **flags).waves()


def test_iref_open_known_answer():
    for flags in ({"unf": 1}, {"ovf": 1}):
        flagged, cycles, _ = figures.flagged_and_idle(iref_open_waves(**flags), VDD)
        assert flagged == 1
        # First sample with DONE high: a quarter period before the edge at 49 T
        assert cycles == pytest.approx(48.75 - 9, abs=1e-3)


def test_iref_open_plain_code_is_not_flagged():
    flagged, _, text = figures.flagged_and_idle(iref_open_waves(), VDD)
    assert flagged == 0
    assert "flags none" in text


def test_iref_open_never_idle_gives_the_run_length():
    waves = iref_open_waves(unf=1)
    waves["done"] = np.where(waves["time"] < 9 * PERIOD + 0.3e-9, VDD, 0.0)
    flagged, cycles, text = figures.flagged_and_idle(waves, VDD)
    assert flagged == 0
    assert cycles == pytest.approx((waves["time"][-1] - 9 * PERIOD) / PERIOD, abs=1e-3)
    assert "never rose" in text


def test_iref_open_needs_one_capture():
    waves = Bench().add(10, PERIOD, 3, unf=1).add(60, PERIOD, 3, unf=1).waves()
    with pytest.raises(MeasureError, match="one capture edge, and found 2"):
        figures.flagged_and_idle(waves, VDD)


def test_iref_open_prints_figures(tmp_path, capsys):
    path = write(iref_open_waves(ovf=1), tmp_path / "waves.txt")
    assert post.main(["iref_open", "--waves", str(path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "flagged = 1" in out and "idle_cycles = 39.75" in out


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
    assert post.main(["code", "--waves", str(path), "--vdd", "1.8"]) == 0
    assert "raw_error_lsb = 2" in capsys.readouterr().out


def test_stop_on_another_edge_fails(tmp_path):
    bench = Bench(stop_shift=-PERIOD).add(10, 1.4 * PERIOD, 45)
    with pytest.raises(MeasureError, match="another clock edge"):
        conversion.find(bench.waves(), VDD)


def small_decks(tmp_path, body):
    """A fixture file and a deck that includes it, with a d_cosim model line naming a file under $ROOT."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "Logic.vvp").write_text("")
    (tmp_path / "benches" / "fixture.spice").write_text(
        "* fixture\n.model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/Logic.vvp\"]\nR1 a 0 1k\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("Title to drop\n.include fixture.spice\n" + body + "\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt divider top bottom\nR1 top bottom 1k\n.ends divider\n")
    return deck


def test_deck_reads_includes_and_links_the_logic(tmp_path):
    deck = small_decks(tmp_path, "X1 a 0 divider")
    path = runs.write_deck(deck, tmp_path, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice",
                           {"height": "50m"}, "Run title")
    lines = path.read_text().split("\n")
    assert lines[0] == "Run title"
    assert lines[3] == ".param height=50m"
    assert "Title to drop" not in lines and ".end" == lines[-2]
    assert "R1 a 0 1k" in lines
    assert any('sim_args=["./logic.vvp"]' in line for line in lines)
    assert (tmp_path / "run" / "logic.vvp").resolve() == (tmp_path / "build" / "Logic.vvp").resolve()


def test_deck_takes_a_listed_cell_from_the_netlist(tmp_path):
    # The deck's own copy of divider, which calls a kit device, gives way to the netlist's
    deck = small_decks(tmp_path, ".subckt divider top bottom\nXR top bottom kit_resistor\n.ends divider\nX1 a 0 divider")
    path = runs.write_deck(deck, tmp_path, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", {}, "Run")
    text = path.read_text()
    assert "kit_resistor" not in text and ".subckt divider" not in text
    assert "X1 a 0 divider" in text


def test_deck_calls_kit_devices_from_the_header(tmp_path):
    deck = small_decks(tmp_path, "X1 a 0 divider\nXR a 0 sky130_fd_pr__res_high_po w=0.69 l=4")
    path = runs.write_deck(deck, tmp_path, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", {}, "Run")
    assert "XR a 0 sky130_fd_pr__res_high_po w=0.69 l=4" in path.read_text()


def test_deck_with_a_cell_missing_from_the_netlist_fails(tmp_path):
    deck = small_decks(tmp_path, "X1 a 0 divider\nX2 a 0 absent_cell")
    with pytest.raises(MeasureError, match="lacks absent_cell"):
        runs.write_deck(deck, tmp_path, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", {}, "Run")


def test_runs_together_and_fails_on_either(tmp_path):
    good = "V1 top 0 {vdd}\nX1 top a divider\n.control\nop\nprint v(a)\n.endc"
    bad = "V1 top 0 {vdd}\nX1 top a divider\n.control\nop\nnot_a_command\n.endc"
    decks = []
    for name, body in (("good", good), ("bad", bad)):
        folder = tmp_path / name
        folder.mkdir()
        deck = small_decks(folder, body)
        decks.append(runs.write_deck(deck, folder, folder / name, folder / "header.spice", folder / "cells.spice", {}, name))
    runs.run_together(decks[:1])
    assert "v(a) = 9.000000e-01" in (tmp_path / "good" / "good" / "run.log").read_text()
    with pytest.raises(MeasureError, match="bad: no such command"):
        runs.run_together(decks)


def test_ripple_command_without_sign_off_settings_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ripple.main(["--folder", str(tmp_path), "--vdd", "1.8"]) == 1
