"""DNL and INL from a code histogram"""

import csv
import dataclasses
import math
from pathlib import Path

import numpy as np

from meas.waves import PERIOD, MeasureError

COLUMNS = ["interval_ns", "code", "ovf", "unf"]

# Fewer hits a code than this leave each DNL with more than 0.1 LSB of counting error
LEAST_MEAN_COUNT = 10


@dataclasses.dataclass
class Linearity:
    codes: np.ndarray
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def worst_dnl(self):
        return float(self.dnl[np.argmax(np.abs(self.dnl))])

    @property
    def worst_inl(self):
        return float(self.inl[np.argmax(np.abs(self.inl))])


def read_codes(path):
    """Intervals in ns, codes and flags of a codes.csv file: header interval_ns,code,ovf,unf and one row a conversion."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such codes file")
    with path.open(newline="") as file:
        rows = list(csv.reader(file))
    if not rows or [word.strip() for word in rows[0]] != COLUMNS:
        raise MeasureError(f"{path}: the first line is not {','.join(COLUMNS)}")
    intervals, codes, flags = [], [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            interval, code, ovf, unf = float(row[0]), int(row[1]), int(row[2]), int(row[3])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {','.join(row)} is not an interval and three integers") from None
        if not math.isfinite(interval) or code < 0 or ovf not in (0, 1) or unf not in (0, 1):
            raise MeasureError(f"{path}, line {number}: {','.join(row)} is out of range")
        intervals.append(interval)
        codes.append(code)
        flags.append(ovf or unf)
    if not codes:
        raise MeasureError(f"{path}: no conversions")
    if any(flags):
        raise MeasureError(f"{path}: {sum(flags)} conversions raised OVF or UNF inside the range, so their codes are no measurement")
    return np.array(intervals), np.array(codes)


def check_even(intervals, tolerance=1e-3):
    """The intervals must rise in equal steps, as a histogram test needs."""
    if len(intervals) < 3:
        raise MeasureError(f"{len(intervals)} intervals are too few for a histogram")
    steps = np.diff(intervals)
    mean = (intervals[-1] - intervals[0]) / (len(intervals) - 1)
    if mean <= 0 or np.max(np.abs(steps - mean)) > tolerance * mean:
        raise MeasureError("the intervals do not rise in equal steps")


def linearity(codes):
    """DNL and INL in LSB of each code whose bin lies wholly inside the swept range.

    The lowest and highest codes seen are cut by the ends of the range and are left out. DNL is a code's
    count over the mean count of the codes kept, less 1; a code never seen inside them has DNL -1. INL is
    taken at each code's upper transition as the cumulative sum of DNL from the first code kept; it is zero
    below that code and above the last one, so it is the end-point fit of the transitions."""
    codes = np.asarray(codes)
    low, high = int(codes.min()), int(codes.max())
    kept = np.arange(low + 1, high)
    if len(kept) < 2:
        raise MeasureError(f"the codes span {low} to {high}, which leaves fewer than two codes inside the range")
    counts = np.array([np.count_nonzero(codes == code) for code in kept])
    mean = counts.mean()
    if mean < LEAST_MEAN_COUNT:
        raise MeasureError(f"{mean:.1f} conversions a code are too few for a DNL (at least {LEAST_MEAN_COUNT})")
    dnl = counts / mean - 1
    return Linearity(kept, counts, dnl, np.cumsum(dnl))


def check_span(intervals, period, share=0.01):
    """The intervals must span 0.5 to 1.5 periods, to a share of a period."""
    first, last = intervals.min(), intervals.max()
    if abs(first - period / 2) > share * period or abs(last - 1.5 * period) > share * period:
        raise MeasureError(f"the intervals span {first:.4g} to {last:.4g}, not 0.5 to 1.5 periods of {period:.4g}")


def from_file(path, period_ns=PERIOD * 1e9):
    """Linearity of the conversions in a codes.csv file."""
    intervals, codes = read_codes(path)
    check_even(intervals)
    check_span(intervals, period_ns)
    return linearity(codes)
