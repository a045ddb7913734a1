"""Dart-Stretch conversion control: the Icarus bench, case by case."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "dart_ctrl_tb.vvp"
LOGIC = ROOT / "build" / "dart_ctrl.vvp"
CASES = ["edges", "rounding", "overflow", "stuck_high", "miss", "sweep", "late", "burst", "reset"]


def make(*targets):
    run = subprocess.run(["make", "-C", str(ROOT), *targets], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert match, f"the bench printed no '{name} = N' line:\n{text}"
    return int(match[1])


@pytest.fixture(scope="module")
def bench():
    make("logic-bench")
    return BENCH


def test_logic_builds():
    make("logic")
    text = LOGIC.read_text(errors="replace")
    # One root module, the one d_cosim maps its ports from
    assert re.search(r'^S_\w+ \.scope module, "dart_ctrl" "dart_ctrl"', text, re.M)
    assert "dart_ctrl_tb" not in text


@pytest.mark.parametrize("case", CASES)
def test_bench(bench, case):
    lines = []
    with subprocess.Popen(["vvp", "-n", str(bench), f"+case={case}"], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            # Progress, shown live with pytest -s
            print(line, end="", flush=True)
            lines.append(line)
        process.wait(timeout=600)
    text = "".join(lines)
    assert figure(text, "failures") == 0, text
    assert figure(text, "unknown_outputs") == 0, text
    assert process.returncode == 0, text


def test_unknown_case_fails(bench):
    run = subprocess.run(["vvp", "-n", str(bench), "+case=nocase"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0, run.stdout
    assert figure(run.stdout, "failures") > 0, run.stdout
