"""Tests of the control logic's build, its bench around the model, and the bench's count parser"""

import re
import subprocess
from pathlib import Path

import pytest

from meas import logic
from meas.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "dart_ctrl.vvp"

CLEAN = """dart_logic_bench: case all
case power_up: failures 0, unknown outputs 0
dart_logic_bench: 2032 conversions checked
failures = 0
unknown_outputs = 0
"""

FAILED = """dart_logic_bench: case all
FAIL 28165.626 ns [edges] ovf is 0, expected 1
UNKNOWN 20.802 ns [power_up] 6 output bits x or z at release
dart_logic_bench: 2032 conversions checked
failures = 121
unknown_outputs = 342
"""


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return logic.compile_bench(tmp_path_factory.mktemp("logic"))


def test_logic_builds():
    run = subprocess.run(["make", "-C", str(ROOT), "logic"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    text = LOGIC.read_text(errors="replace")
    # One root module, the one d_cosim maps its ports from
    assert re.search(r'^S_\w+ \.scope module, "dart_ctrl" "dart_ctrl"', text, re.M)
    assert "dart_logic_bench" not in text and "dart_model" not in text


def test_counts_of_a_clean_and_a_failed_run():
    assert logic.counts(CLEAN, 0) == {"failures": 0, "unknown_outputs": 0}
    assert logic.counts(FAILED, 1) == {"failures": 121, "unknown_outputs": 342}
    assert logic.counts(FAILED.replace("unknown_outputs = 342", "unknown_outputs = 0"), 1) == {
        "failures": 121, "unknown_outputs": 0}
    assert logic.counts(FAILED.replace("failures = 121", "failures = 0"), 1) == {
        "failures": 0, "unknown_outputs": 342}


@pytest.mark.parametrize("text", [
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("unknown_outputs = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN.replace("failures = 0", "failures = -1"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 0.5"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = "),
    CLEAN + "failures = 0\n",
    CLEAN.replace("dart_logic_bench: 2032 conversions checked\n", ""),
    "",
], ids=["no failures", "no unknown_outputs", "word", "negative", "fraction", "empty", "twice", "unfinished",
        "nothing"])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(MeasureError):
        logic.counts(text, 0)


@pytest.mark.parametrize("text, returncode", [(CLEAN, 1), (FAILED, 0), (CLEAN, -9), (FAILED, 2)])
def test_exit_code_must_match_the_counts(text, returncode):
    with pytest.raises(MeasureError):
        logic.counts(text, returncode)


def test_bench_passes_on_the_design(tmp_path, capsys):
    assert logic.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    # Progress, then the two counts once each
    assert "case reset: capture in reset" in printed
    assert re.findall(r"^failures = (\d+)$", printed, re.M) == ["0"]
    assert re.findall(r"^unknown_outputs = (\d+)$", printed, re.M) == ["0"]
    assert (tmp_path / "bench.log").is_file()


def test_unknown_case_counts_a_failure(program, tmp_path):
    text, returncode = logic.run_bench(program, tmp_path, plusargs=["+case=nocase"])
    assert logic.counts(text, returncode)["failures"] == 1


def test_missing_parameter_file_fails(program, tmp_path):
    text, returncode = logic.run_bench(program, tmp_path, root=tmp_path)
    assert returncode != 0
    with pytest.raises(MeasureError):
        logic.counts(text, returncode)


def test_compile_error_fails(tmp_path):
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    (tmp_path / "benches" / "logic" / "dart_logic_bench.sv").write_text("module dart_logic_bench;\n")
    with pytest.raises(MeasureError, match="iverilog"):
        logic.compile_bench(tmp_path, root=tmp_path)
