"""Tests of the boundary bench's measurement against waveforms with known answers"""

import numpy as np
import pytest

from meas import conversion, figures, post
from meas.waves import MeasureError, read
from synthetic import PERIOD, VDD, Bench, boundary_waves, write

SWEEP = [(-75 + 5 * number) * 1e-12 for number in range(31)]


def measured(columns, tmp_path):
    path = write(columns, tmp_path / "waves.txt")
    return post.boundary(read(path, post.BENCHES["boundary"][1]), VDD)


def test_boundary_after_the_edge(tmp_path):
    # Taken up to +10 ps, missed from +15 ps: the boundary is at +12.5 ps
    values = measured(boundary_waves(SWEEP, taken_before=12e-12), tmp_path)
    assert values["offset_ps"] == pytest.approx(12.5, abs=0.01)
    assert values["window_ps"] == pytest.approx(0.0, abs=0.01)


def test_boundary_before_the_edge_keeps_its_sign(tmp_path):
    values = measured(boundary_waves(SWEEP, taken_before=-23e-12), tmp_path)
    assert values["offset_ps"] == pytest.approx(-22.5, abs=0.01)


def test_captures_that_go_either_way_widen_the_window(tmp_path):
    # Boundary near +12.5 ps, but the capture at +20 ps (number 19) was taken and the one at +5 ps
    # (number 16) missed: captures from +2.5 to +22.5 ps went either way, the far end is the figure
    values = measured(boundary_waves(SWEEP, taken_before=12e-12, either=(16, 19)), tmp_path)
    assert values["offset_ps"] == pytest.approx(22.5, abs=0.01)
    assert values["window_ps"] == pytest.approx(20.0, abs=0.01)
    # The same on the other side of the edge, in the other order: the far end is the early one
    values = measured(boundary_waves(SWEEP, taken_before=-12e-12, either=(10, 13)), tmp_path)
    assert values["offset_ps"] == pytest.approx(-27.5, abs=0.01)


def test_window_ends_either_order():
    assert figures.boundary_offset((-27.5e-12, 7.5e-12)) == pytest.approx(-27.5e-12)
    assert figures.boundary_offset((-7.5e-12, 27.5e-12)) == pytest.approx(27.5e-12)


def test_offsets_measured_from_the_falling_edge():
    # A rising-edge reference would put every offset half a period off
    captures = figures.boundary_captures(boundary_waves(SWEEP, taken_before=0.0), VDD)
    assert [offset for offset, _ in captures] == pytest.approx(SWEEP, abs=0.5e-12)
    assert [taken for _, taken in captures] == [offset < 0 for offset in SWEEP]


def test_boundary_beyond_the_sweep_gives_a_bound_past_its_end(tmp_path):
    # Every capture taken: the boundary lies after the last, at +75 ps, so +77.5 ps stands in for it
    assert measured(boundary_waves(SWEEP, taken_before=0.2e-9), tmp_path)["offset_ps"] == pytest.approx(77.5, abs=0.01)
    # Every capture missed: before the first, at -75 ps
    assert measured(boundary_waves(SWEEP, taken_before=-0.2e-9), tmp_path)["offset_ps"] == pytest.approx(-77.5, abs=0.01)


def test_sweep_of_one_capture_fails():
    with pytest.raises(MeasureError, match="too few"):
        figures.boundary_window([(0.0, True)])


def test_reversed_sense_fails(tmp_path):
    # Captures after the edge taken there and those before it missed
    flipped = tuple(range(len(SWEEP)))
    with pytest.raises(MeasureError, match="reversed"):
        measured(boundary_waves(SWEEP, taken_before=0.0, either=flipped), tmp_path)


def test_seen_that_disagrees_with_the_latch_fails(tmp_path):
    columns = boundary_waves(SWEEP, taken_before=0.0)
    columns["seen"] = np.zeros_like(columns["seen"])
    with pytest.raises(MeasureError, match="SEEN is low"):
        measured(columns, tmp_path)


def test_latch_that_never_clears_fails(tmp_path):
    columns = boundary_waves(SWEEP, taken_before=0.0)
    # stuck high from just after the fifth capture set it
    columns["gate"] = np.where(columns["time"] > 16.5 * PERIOD + 0.5e-9, VDD, columns["gate"])
    with pytest.raises(MeasureError, match="not cleared"):
        measured(columns, tmp_path)


def test_missing_column_fails(tmp_path):
    columns = boundary_waves(SWEEP, taken_before=0.0)
    del columns["seen"]
    path = write(columns, tmp_path / "waves.txt")
    with pytest.raises(MeasureError, match="no column seen"):
        read(path, post.BENCHES["boundary"][1])


def test_seen_settling_known_answer(tmp_path):
    # SEEN rises 0.5 ns after each falling edge that takes a capture; capture 21's rises 1.2 ns after it
    assert measured(boundary_waves(SWEEP, taken_before=0.0), tmp_path)["seen_settle_ps"] == pytest.approx(500, abs=1)
    slow = measured(boundary_waves(SWEEP, taken_before=0.0, settle={20: 1.2e-9}), tmp_path)
    assert slow["seen_settle_ps"] == pytest.approx(1200, abs=1)
    assert slow["offset_ps"] == pytest.approx(-2.5, abs=0.01)


def test_seen_settling_takes_the_latest():
    time = np.linspace(0, 20e-9, 20001)
    waves = {"time": time, "clk_src": np.where(((time - PERIOD / 2) % PERIOD) < PERIOD / 2, 0.0, VDD)}
    seen = np.zeros_like(time)
    for fall, delay in zip([PERIOD * k + PERIOD / 2 for k in (0, 1, 2)], (0.4e-9, 1.3e-9, 0.7e-9)):
        seen = np.where((time > fall + delay) & (time < fall + delay + 1e-9), VDD, seen)
    waves["seen"] = seen
    assert figures.seen_settling(waves, VDD) == pytest.approx(1.3e-9, abs=2e-12)
    waves["seen"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="never rose"):
        figures.seen_settling(waves, VDD)


# The whole circuit's codes across the boundary
def decided_waves(items, miss_at=None):
    """Captures 'after' seconds after the falling edge before edge cycle, each with the edge E0 that STOP names
    (taken there, or a period later) and its code."""
    bench = Bench()
    for cycle, after, there, code, ovf in items:
        e0_cycle = cycle if there else cycle + 1
        bench.add(e0_cycle, e0_cycle * PERIOD - ((cycle - 0.5) * PERIOD + after), code, ovf=ovf)
    columns = bench.waves()
    columns["miss"] = np.zeros_like(columns["time"])
    if miss_at is not None:
        columns["miss"] = np.where(columns["time"] > miss_at, VDD, 0.0)
    return columns


def codes(columns):
    return figures.boundary_codes(conversion.find_decided(columns, VDD))


SIDES = [(30, 4e-12, True, 16, 0), (90, 8e-12, True, 16, 0), (150, 12e-12, False, 48, 0), (210, 16e-12, False, 48, 0)]


def test_codes_across_the_boundary_known_answer():
    # 0.5 T - 8 ps is 15.959 LSB and 1.5 T - 16 ps 47.918 LSB: the worst is 0.082 LSB
    found = codes(decided_waves(SIDES))
    assert found["error_lsb"] == pytest.approx(32 * 16e-12 / PERIOD, abs=1e-3)
    assert found["flagged"] == 0 and found["captures"] == 4


def test_code_of_the_other_edge_is_a_period_off():
    # STOP names the edge half a period after the falling edge, but the code is that of the edge after it
    wrong = SIDES[:2] + [(150, 12e-12, True, 47, 0)] + SIDES[3:]
    assert codes(decided_waves(wrong))["error_lsb"] == pytest.approx(47 - 32 * (PERIOD / 2 - 12e-12) / PERIOD, abs=1e-3)


def test_codes_take_the_worst_in_either_order():
    low = [(30, 4e-12, True, 17, 0), (90, 8e-12, True, 14, 0)] + SIDES[2:]
    high = [(30, 4e-12, True, 14, 0), (90, 8e-12, True, 17, 0)] + SIDES[2:]
    assert codes(decided_waves(low))["error_lsb"] == pytest.approx(16 - 32 * 8e-12 / PERIOD - 14, abs=1e-3)
    assert codes(decided_waves(high))["error_lsb"] == pytest.approx(16 - 32 * 4e-12 / PERIOD - 14, abs=1e-3)


def test_flagged_capture_is_counted_and_its_code_left_out():
    flagged = SIDES[:3] + [(210, 16e-12, False, 20, 1)]
    found = codes(decided_waves(flagged))
    assert found["flagged"] == 1
    assert found["error_lsb"] < 0.1


def test_miss_counts_as_a_flag():
    # MISS high from the last capture on
    assert codes(decided_waves(SIDES, miss_at=209 * PERIOD))["flagged"] == 1


def test_sweep_on_one_side_of_the_boundary_fails():
    with pytest.raises(MeasureError, match="does not cross"):
        codes(decided_waves([item[:2] + (True, 16, 0) for item in SIDES]))


def test_codes_without_miss_fail(tmp_path):
    columns = decided_waves(SIDES)
    del columns["miss"]
    path = tmp_path / "waves.txt"
    write(columns, path)
    with pytest.raises(MeasureError, match="no column miss"):
        read(path, conversion.DECIDED_NEEDED)


def test_span_covers_the_change_and_a_step_beyond():
    step = 4e-12
    agreed = [(offset, taken, taken) for offset, taken in
              [(-5e-12, True), (0.0, True), (5e-12, True), (10e-12, True), (15e-12, False), (20e-12, False)]]
    first, count = figures.sweep_span(agreed, step)
    assert first == pytest.approx(6e-12) and count == 4
    either = [(5e-12, True, True), (10e-12, True, True), (15e-12, False, False), (20e-12, True, True), (25e-12, False, False)]
    first, count = figures.sweep_span(either, step)
    assert first == pytest.approx(11e-12) and count == 4
    with pytest.raises(MeasureError, match="does not change"):
        figures.sweep_span([(0.0, True, True), (5e-12, True, True)], step)


def test_span_reaches_where_seen_changes_in_either_order():
    # The latch changes between 0 and 5 ps, SEEN between 15 and 20 ps: captures from -4 to +24 ps
    step = 4e-12
    offsets = [-5e-12, 0.0, 5e-12, 10e-12, 15e-12, 20e-12]
    late_seen = [(o, o <= 0.0, o <= 15e-12) for o in offsets]
    early_seen = [(o, o <= 15e-12, o <= 0.0) for o in offsets]
    for decisions in (late_seen, early_seen):
        first, count = figures.sweep_span(decisions, step)
        assert first == pytest.approx(-4e-12) and count == 8
    with pytest.raises(MeasureError, match="SEEN's decision does not change"):
        figures.sweep_span([(o, o <= 0.0, True) for o in offsets], step)
