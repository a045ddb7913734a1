"""Limits of the crossing runs"""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = {"ramp_reset": {"ron_kohm": (None, 2.0)}, "ramp_currents": {"ratio": (30.4, 33.6)}}


def test_met_limits_give_no_miss():
    assert crossings.misses("ramp_reset", "c", {"ron_kohm": "1.46"}, LIMITS) == []
    assert crossings.misses("ramp_currents", "c", {"ratio": "31.96"}, LIMITS) == []


def test_missed_limits_in_either_direction():
    assert crossings.misses("ramp_reset", "c", {"ron_kohm": "18.2"}, LIMITS) == ["ramp_reset at c: ron_kohm = 18.2, outside None to 2.0"]
    assert len(crossings.misses("ramp_currents", "c", {"ratio": "30.0"}, LIMITS)) == 1
    assert len(crossings.misses("ramp_currents", "c", {"ratio": "34.0"}, LIMITS)) == 1


def test_missing_or_garbled_figure_is_a_miss():
    assert "missing" in crossings.misses("ramp_reset", "c", {}, LIMITS)[0]
    assert "missing" in crossings.misses("ramp_reset", "c", None, LIMITS)[0]
    assert "cannot be judged" in crossings.misses("ramp_reset", "c", {"ron_kohm": "0.9..1.1"}, LIMITS)[0]


def test_every_limit_names_a_bench_that_runs():
    assert set(crossings.LIMITS) <= set(crossings.BENCHES)
