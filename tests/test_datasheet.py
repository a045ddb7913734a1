"""Tests of the datasheet plots from a sign-off run"""

import json
import struct
from pathlib import Path

import pytest

import synthetic
from meas import datasheet
from meas.waves import MeasureError
from synthetic import PERIOD, Bench, write

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "dart.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FACTORS = {"tt": 31.7, "ss_cold": 31.8, "ff_hot": 31.5}
LSB = PERIOD / 32


def sample_factor(number):
    return 31.0 + 0.05 * number


def fake_run(folder, verdict="OPEN"):
    """A run folder laid out as signoff run leaves it, with the files that the plots read."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"name": "dart", "verdict": verdict, "not_run": [],
                                                    "checks": {"lock": {}, "spec": {}}}))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"stretch,{corner},{FACTORS[corner]},,configured" for corner in CORNERS]
    lines += [f"stretch_mismatch,tt sample {number},{sample_factor(number)},,configured" for number in range(1, 31)]
    lines += [f"convert,{corner},0.7,LSB,configured" for corner in CORNERS]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in CORNERS:
        bench = Bench()
        for number, ideal in enumerate([16.5, 24, 32, 40, 47.5]):
            bench.add(10 + 56 * number, ideal * LSB, round(ideal))
        (spec / "code" / corner).mkdir(parents=True)
        write(bench.waves(), spec / "code" / corner / "waves.txt")
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "codes.csv").write_text(synthetic.case_text())
        (spec / "ripple" / corner).mkdir(parents=True)
        rows = [f"{number},{(number + 3) % 8 + 0.01:.4f},{(number - 4) * 3.0:.4f}" for number in range(1, 9)]
        (spec / "ripple" / corner / "shifts.csv").write_text("conversion,phase_eighths,shift_ps\n" + "\n".join(rows) + "\n")
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plots_are_small_pngs(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    assert datasheet.main(["--run", str(run), "--limits", str(LIMITS), "--out", str(tmp_path / "plots")]) == 0
    for name in ("transfer", "linearity", "ripple", "stretch"):
        path = tmp_path / "plots" / f"{name}.png"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 80_000
    out = capsys.readouterr().out
    assert "SIGNOFF OPEN" in out
    assert "codes 17 to 47: largest DNL +0.249 LSB, INL -0.254 LSB" in out


def test_stretch_values_in_sample_order():
    values = {("stretch", corner): FACTORS[corner] for corner in CORNERS}
    # Written out of order, as a text sort would put them: sample 10 before sample 2
    for number in sorted(range(1, 31), key=str):
        values[("stretch_mismatch", f"tt sample {number}")] = sample_factor(number)
    at_corners, samples = datasheet.stretch_values(values, CORNERS, 30)
    assert at_corners == FACTORS
    assert samples == pytest.approx([sample_factor(number) for number in range(1, 31)])


def test_stretch_values_missing_sample_or_corner_fails():
    values = {("stretch", corner): FACTORS[corner] for corner in CORNERS}
    values |= {("stretch_mismatch", f"tt sample {number}"): 31.5 for number in range(1, 30)}
    with pytest.raises(MeasureError, match="29 mismatch samples"):
        datasheet.stretch_values(values, CORNERS, 30)
    del values[("stretch", "ff_hot")]
    with pytest.raises(MeasureError, match="no stretch factor at ff_hot"):
        datasheet.stretch_values(values, CORNERS, 29)


def test_ripple_table_sorted_by_phase(tmp_path):
    path = tmp_path / "shifts.csv"
    rows = [f"{number},{(number + 3) % 8:.4f},{number * 1.5:.4f}" for number in range(1, 9)]
    path.write_text("conversion,phase_eighths,shift_ps\n" + "\n".join(rows) + "\n")
    phases, shifts = datasheet.read_ripple_table(path)
    assert list(phases) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert list(shifts) == pytest.approx([7.5, 9, 10.5, 12, 1.5, 3, 4.5, 6])


@pytest.mark.parametrize("text, message", [
    ("phase,shift\n", "first line"),
    ("conversion,phase_eighths,shift_ps\n1,0.5,2.0\n", "1 conversions, not 8"),
    ("conversion,phase_eighths,shift_ps\n1,0.5\n", "not a conversion"),
    ("conversion,phase_eighths,shift_ps\n1,0.5,fast\n", "not a conversion"),
])
def test_garbled_ripple_table_fails(tmp_path, text, message):
    path = tmp_path / "shifts.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_ripple_table(path)


def run_fails(run, tmp_path, message, capsys):
    assert datasheet.main(["--run", str(run), "--limits", str(LIMITS), "--out", str(tmp_path / "plots")]) == 1
    assert message in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    (run / "report.json").unlink()
    run_fails(run, tmp_path, "no such report", capsys)


def test_partial_or_garbled_report_fails(tmp_path, capsys):
    run = fake_run(tmp_path / "run", verdict="PARTIAL")
    run_fails(run, tmp_path, "not a whole run", capsys)
    (run / "report.json").write_text("{")
    run_fails(run, tmp_path, "not JSON", capsys)


def test_missing_model_codes_fail(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "model" / "ss_cold" / "codes.csv").unlink()
    run_fails(run, tmp_path, "ss_cold/codes.csv: no such codes file", capsys)
    assert not (tmp_path / "plots").exists()


def test_missing_code_waves_or_ripple_table_fail(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "ripple" / "ff_hot" / "shifts.csv").unlink()
    run_fails(run, tmp_path, "no such ripple table", capsys)
    (run / "spec" / "code" / "tt" / "waves.txt").unlink()
    run_fails(run, tmp_path, "no such waveform file", capsys)


def test_garbled_values_fail(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("stretch,tt,31.7", "stretch,tt,none"))
    run_fails(run, tmp_path, "is not a number", capsys)
    path.unlink()
    run_fails(run, tmp_path, "no such values file", capsys)


def test_limits_without_a_row_fail(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    limits.write_text(text.replace('name = "ripple_shift_goal"', 'name = "ripple_goal"'))
    assert datasheet.main(["--run", str(run), "--limits", str(limits), "--out", str(tmp_path / "plots")]) == 1
    assert "no max for the row ripple_shift_goal" in capsys.readouterr().out
