"""Tests of the DNL and INL from a code histogram"""

from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import linearity
from meas.waves import MeasureError

CASE = Path(__file__).parent / synthetic.CODES_CASE


def test_known_histogram():
    # End codes 3 and 9 are cut by the range; the five inside have a mean count of 10
    counts = {3: 4, 4: 10, 5: 10, 6: 15, 7: 5, 8: 10, 9: 7}
    codes = np.repeat(list(counts), list(counts.values()))
    found = linearity.linearity(codes)
    assert list(found.codes) == [4, 5, 6, 7, 8]
    assert found.dnl == pytest.approx([0, 0, 0.5, -0.5, 0])
    assert found.inl == pytest.approx([0, 0, 0.5, 0, 0])


def test_worst_dnl_and_inl_in_either_order():
    # Inner counts over a mean of 10, the largest deviation last and first, negative and positive
    for inner, dnl, inl in (([13, 13, 4], -0.6, 0.6), ([4, 13, 13], -0.6, -0.6),
                            ([17, 7, 6], 0.7, 0.7), ([6, 7, 17], 0.7, -0.7)):
        counts = {1: 5, 2: inner[0], 3: inner[1], 4: inner[2], 5: 5}
        codes = np.repeat(list(counts), list(counts.values()))
        found = linearity.linearity(codes)
        assert found.worst_dnl == pytest.approx(dnl)
        assert found.worst_inl == pytest.approx(inl)


def test_missing_code_in_the_middle():
    counts = {16: 30, 17: 60, 18: 60, 19: 0, 20: 120, 21: 60, 22: 60, 23: 30}
    codes = np.repeat(list(counts), list(counts.values()))
    found = linearity.linearity(codes)
    assert list(found.codes) == [17, 18, 19, 20, 21, 22]
    assert found.dnl[2] == pytest.approx(-1)
    assert found.dnl[3] == pytest.approx(1)
    assert found.inl[2] == pytest.approx(-1)
    assert found.inl[-1] == pytest.approx(0, abs=1e-12)


def test_synthetic_case_known_answer():
    # Code 30 starts 0.25 LSB early, so code 29 is a quarter narrower and code 30 a quarter wider
    found = linearity.from_file(CASE)
    assert (found.codes[0], found.codes[-1]) == (17, 47)
    dnl = dict(zip(found.codes, found.dnl))
    assert dnl[29] == pytest.approx(-0.25, abs=0.02)
    assert dnl[30] == pytest.approx(0.25, abs=0.02)
    assert max(abs(value) for code, value in dnl.items() if code not in (29, 30)) < 0.02
    assert found.worst_dnl == pytest.approx(0.25, abs=0.02)
    assert found.worst_inl == pytest.approx(-0.25, abs=0.02)


def test_synthetic_case_is_the_generators_output():
    assert CASE.read_text() == synthetic.case_text()


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such codes file"):
        linearity.from_file(tmp_path / "codes.csv")


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("interval,code,ovf,unf\n3.125,16,0,0\n", "first line"),
    ("interval_ns,code,ovf,unf\n", "no conversions"),
    ("interval_ns,code,ovf,unf\n3.125,16,0\n", "3 fields"),
    ("interval_ns,code,ovf,unf\n3.125,sixteen,0,0\n", "not an interval"),
    ("interval_ns,code,ovf,unf\nnan,16,0,0\n", "out of range"),
    ("interval_ns,code,ovf,unf\n3.125,16,0,2\n", "out of range"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        linearity.from_file(path)


def test_flagged_conversion_fails(tmp_path):
    lines = CASE.read_text().split("\n")
    lines[1000] = lines[1000][:-1] + "1"
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="1 conversions raised OVF or UNF"):
        linearity.from_file(path)


def test_uneven_or_short_sweep_fails(tmp_path):
    intervals, codes = synthetic.codes_rows()
    path = tmp_path / "codes.csv"
    path.write_text(synthetic.codes_text(np.delete(intervals, 700), np.delete(codes, 700)))
    with pytest.raises(MeasureError, match="equal steps"):
        linearity.from_file(path)
    path.write_text(synthetic.codes_text(intervals * 1e3, codes))
    with pytest.raises(MeasureError, match="not 0.5 to 1.5 periods"):
        linearity.from_file(path)
    path.write_text(synthetic.codes_text(*synthetic.codes_rows(count=200)))
    with pytest.raises(MeasureError, match="too few"):
        linearity.from_file(path)
