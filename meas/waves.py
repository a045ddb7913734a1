"""Waveform reading and edge finding"""

import os
from pathlib import Path

import numpy as np

PERIOD = 6.25e-9


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read(path, needed=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with path.open() as file:
        names = [_plain(word) for word in file.readline().split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line does not name the columns, starting with time")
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
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if missing := [name for name in needed if name not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns


def read_events(path, needed=()):
    """Rise and fall times of digital nodes in a VCD file that ngspice's eprvcd wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such event file")
    scale, codes, changes, now = None, {}, {}, None
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = path.read_text().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            number, unit = words[index + 1], words[index + 2]
            if unit not in units or not number.isdigit():
                raise MeasureError(f"{path}: timescale {number} {unit} is not understood")
            scale = int(number) * units[unit]
            index += 3
        elif word == "$var":
            codes[words[index + 3]] = words[index + 4].lower()
            index += 5
        elif word.startswith("#"):
            if scale is None:
                raise MeasureError(f"{path}: a time comes before the timescale")
            try:
                now = int(word[1:]) * scale
            except ValueError:
                raise MeasureError(f"{path}: {word} is not a time") from None
        elif word[0] in "01xz" and word[1:] in codes:
            if word[0] in "01":
                changes.setdefault(codes[word[1:]], []).append((now or 0.0, int(word[0])))
        elif not word.startswith("$") and word not in ("1", "wire") and now is not None:
            raise MeasureError(f"{path}: '{word}' is not a value change")
        index += 1
    if missing := [name for name in needed if name not in codes.values()]:
        raise MeasureError(f"{path}: no node {', '.join(missing)}")
    edges = {}
    for name, values in changes.items():
        rises = [time for (time, value), (_, before) in zip(values[1:], values[:-1]) if value == 1 and before == 0]
        falls = [time for (time, value), (_, before) in zip(values[1:], values[:-1]) if value == 0 and before == 1]
        edges[name] = {"rise": np.array(rises), "fall": np.array(falls)}
    for name in needed:
        edges.setdefault(name, {"rise": np.array([]), "fall": np.array([])})
    return edges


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
