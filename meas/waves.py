"""Waveform reading and edge finding"""

import os
from pathlib import Path

import numpy as np

PERIOD = 6.25e-9


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read(path, needed=(), scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with path.open() as file:
        names = [_plain(word) for word in file.readline().split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the first line does not name the columns, starting with {scale}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers, or rows differ in length ({error})") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = dict(zip(names, data.T))
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    if missing := [name for name in needed if name not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def first_after(times, start, end=np.inf):
    """The first of sorted times in (start, end), or None."""
    later = times[(times > start) & (times < end)]
    return float(later[0]) if len(later) else None


def supply_volts():
    """The corner's supply, as the sign-off command sets it."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def run_folder():
    text = os.environ.get("SIGNOFF_DIR")
    if text is None:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(text)


def report(compute, form=".6g"):
    """Print the figures that compute returns as 'name = number', or the reason it failed; the exit code."""
    try:
        values = compute()
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:{form}}")
    return 0
