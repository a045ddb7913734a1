"""Tests of the flow bench's report reading, on typed-in report excerpts"""

import shutil
from pathlib import Path

import pytest

from meas import flow
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"
FILES = {"5_route_drc.rpt": "reports", "timing_slow.rpt": "reports", "timing_fast.rpt": "reports",
         "5_2_route.json": "logs"}


def work_folder(tmp_path, **edits):
    """A flow work folder holding the cases, with (old, new) text edits applied to the files named."""
    for name, kind in FILES.items():
        folder = tmp_path / kind / flow.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASES / name).read_text()
        for old, new in edits.get(name.replace(".", "_"), []):
            assert old in text
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return tmp_path


def test_figures_of_the_cases(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values == {
        "route_violations": 2,
        "setup_slack_ns": pytest.approx(-0.1698, abs=1e-6),
        "hold_slack_ns": pytest.approx(0.1038, abs=1e-6),
    }


def test_worst_slack_taken_from_either_corner(tmp_path):
    swapped = work_folder(tmp_path, timing_slow_rpt=[("worst slack max -0.1698", "worst slack max 0.3125"),
                                                     ("worst slack min 0.1038", "worst slack min 0.0415")],
                          timing_fast_rpt=[("worst slack max 0.2468", "worst slack max -0.0520"),
                                           ("worst slack min 0.1347", "worst slack min 0.2250")])
    values = flow.figures(swapped)
    assert values["setup_slack_ns"] == pytest.approx(-0.0520, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.0415, abs=1e-6)


def test_worst_slack_in_the_other_order(tmp_path):
    values = flow.figures(work_folder(tmp_path, timing_fast_rpt=[("worst slack min 0.1347", "worst slack min 0.0500")]))
    assert values["setup_slack_ns"] == pytest.approx(-0.1698, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.0500, abs=1e-6)


def test_clean_route_counts_zero(tmp_path):
    folder = work_folder(tmp_path, **{"5_2_route_json": [('"detailedroute__route__drc_errors": 2',
                                                          '"detailedroute__route__drc_errors": 0')]})
    (folder / "reports" / flow.DESIGN / "5_route_drc.rpt").write_text("")
    assert flow.figures(folder)["route_violations"] == 0


@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(tmp_path, name):
    folder = work_folder(tmp_path)
    (folder / FILES[name] / flow.DESIGN / name).unlink()
    with pytest.raises(MeasureError, match="no such report"):
        flow.figures(folder)


@pytest.mark.parametrize("edits", [
    {"timing_slow_rpt": [("worst slack max -0.1698", "worst slack max nan")]},
    {"timing_slow_rpt": [("worst slack max -0.1698", "worst slack max INF")]},
    {"timing_fast_rpt": [("worst slack min 0.1347\n", "")]},
    {"timing_fast_rpt": [("worst slack min 0.1347", "worst slack min 0.1347\nworst slack min 0.5000")]},
    {"timing_slow_rpt": [("worst slack max -0.1698", "worst slack max -0.1698 ns")]},
    {"timing_fast_rpt": [("worst slack max 0.2468", "worst slack max 0,2468")]},
    {"timing_slow_rpt": [("corner slow", "corner fast")]},
    {"5_route_drc_rpt": [("violation type: Short", "violation type: Short\nviolation type: Short")]},
    {"5_2_route_json": [('"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": "2",')]},
    {"5_2_route_json": [('"detailedroute__route__drc_errors": 2,', "")]},
    {"5_2_route_json": [("}", "")]},
])
def test_garbled_report_fails(tmp_path, edits):
    with pytest.raises(MeasureError):
        flow.figures(work_folder(tmp_path, **edits))


def test_bench_fails_without_printing_a_figure(tmp_path, capsys):
    folder = work_folder(tmp_path)
    (folder / "reports" / flow.DESIGN / "timing_fast.rpt").unlink()
    assert flow.main(["--measure", "--work", str(folder)]) != 0
    assert " = " not in capsys.readouterr().out


def test_bench_prints_each_figure(tmp_path, capsys):
    assert flow.main(["--measure", "--work", str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.1698" in lines
    assert "hold_slack_ns = 0.1038" in lines
    assert "route_violations = 2" in lines
    assert not [line for line in lines if "boundary" in line]


def test_failed_flow_script_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="status 3"):
        flow.run(tmp_path / "work")
