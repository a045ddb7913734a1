"""Tests of the simulated time read from a running bench's raw file"""

import re
import struct
import subprocess

import pytest

from meas import progress
from meas.waves import MeasureError


def raw_file(path, times, variables=3, points=0, flags="real", tail=b""):
    """A binary raw file as ngspice writes it while running (points 0) or when done."""
    header = (f"Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {variables}\nNo. Points: {points:<8d}\nVariables:\n"
              + "".join(f"\t{number}\tv{number}\tvoltage\n" for number in range(variables)) + "Binary:\n")
    data = b"".join(struct.pack("=d", time) + struct.pack("=d", 0.5) * (variables - 1) for time in times)
    path.write_bytes(header.encode() + data + tail)
    return path


def test_last_whole_point_known_answer(tmp_path):
    path = raw_file(tmp_path / "waves.raw", [0.0, 1e-9, 2.5e-9], tail=struct.pack("=d", 9e-9))
    assert progress.last_time(path) == (pytest.approx(2.5e-9), False, 3)
    path = raw_file(tmp_path / "waves.raw", [0.0, 1e-9, 2.5e-9], points=3)
    assert progress.last_time(path) == (pytest.approx(2.5e-9), True, 3)


def test_point_width_follows_the_variable_count(tmp_path):
    # With two variables each point is 16 bytes: a reader that took three would read 0.5 or garbage
    path = raw_file(tmp_path / "waves.raw", [0.0, 1e-9, 2e-9, 3e-9], variables=2)
    assert progress.last_time(path)[0] == pytest.approx(3e-9)


def test_nothing_yet(tmp_path):
    assert progress.last_time(tmp_path / "waves.raw") is None
    (tmp_path / "waves.raw").write_bytes(b"Title: test\nDate: to")
    assert progress.last_time(tmp_path / "waves.raw") is None
    assert progress.last_time(raw_file(tmp_path / "waves.raw", [])) is None


@pytest.mark.parametrize("text, message", [
    ("Title: t\nNo. Variables: 2\nNo. Points: 0\nValues:\n 0 0 0\n", "ASCII"),
    ("Title: t\nFlags: real\nNo. Points: 0\nBinary:\n", "variable count"),
    ("Title: t\nFlags: complex\nNo. Variables: 2\nNo. Points: 0\nBinary:\n", "complex"),
])
def test_garbled_header_fails(tmp_path, text, message):
    path = tmp_path / "waves.raw"
    path.write_bytes(text.encode())
    with pytest.raises(MeasureError, match=message):
        progress.last_time(path)


def test_ngspice_raw_file_reads_its_stop_time(tmp_path):
    # The format as ngspice 45 writes it, run and loaded back as the code bench does
    (tmp_path / "rc.sp").write_text(
        "RC\nV1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 40n 0 10p\n"
        ".control\nsave in v(out)\nrun waves.raw\nload waves.raw\nprint length(time)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    simulated, finished, count = progress.last_time(tmp_path / "waves.raw")
    assert simulated == pytest.approx(40e-9)
    assert finished
    assert float(re.search(r"length\(time\) = (\S+)", result.stdout)[1]) == count


def test_watch_reports_until_finished(tmp_path, capsys):
    path = tmp_path / "waves.raw"
    steps = iter([lambda: None,
                  lambda: raw_file(path, [0.0, 1.0e-6]),
                  lambda: raw_file(path, [0.0, 1.0e-6, 2.0e-6], points=3)])
    clock = iter(range(0, 100, 10))
    progress.watch(tmp_path, 4e-6, every=5, poll=0, started=0.0, clock=lambda: next(clock), sleep=lambda _: next(steps)())
    lines = capsys.readouterr().out.rstrip("\n").split("\n")
    assert lines[0] == "  simulated 1.000 of 4.000 us (25%) after 10 s"
    assert lines[1].startswith("  ngspice finished: 2.000 us simulated in 3 time points")
    assert len(lines) == 2


def test_watch_ignores_an_earlier_runs_file(tmp_path, capsys):
    path = raw_file(tmp_path / "waves.raw", [0.0, 2.0e-6], points=2)
    steps = iter([lambda: None, lambda: raw_file(path, [0.0, 3.0e-6], points=2)])
    clock = iter(range(0, 100, 10))
    started = path.stat().st_mtime + 60
    with pytest.raises(StopIteration):
        progress.watch(tmp_path, 4e-6, every=5, poll=0, started=started, clock=lambda: next(clock), sleep=lambda _: next(steps)())
    assert capsys.readouterr().out == ""


def test_watch_prints_no_more_often_than_asked(tmp_path, capsys):
    path = tmp_path / "waves.raw"
    steps = iter([lambda: raw_file(path, [0.0, 1.0e-6]),
                  lambda: raw_file(path, [0.0, 1.5e-6]),
                  lambda: raw_file(path, [0.0, 2.0e-6], points=2)])
    clock = iter(range(0, 100, 10))
    progress.watch(tmp_path, 4e-6, every=15, poll=0, started=0.0, clock=lambda: next(clock), sleep=lambda _: next(steps)())
    lines = capsys.readouterr().out.rstrip("\n").split("\n")
    assert lines == ["  simulated 1.500 of 4.000 us (38%) after 20 s",
                     "  ngspice finished: 2.000 us simulated in 2 time points, 30 s"]
