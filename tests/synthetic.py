"""Piecewise-linear waveforms of ideal conversions, with known answers"""

import numpy as np

PERIOD = 6.25e-9
VDD = 1.8
EDGE = 100e-12
STEP = 20e-12
VSTART = 1.1
DISCHARGE = 53.3e6  # V/s, 40 uA on 0.75 pF


def pulse_points(rises, falls, high=VDD, edge=EDGE):
    """Corners of a logic waveform with 100 ps edges centred on the given times."""
    edges = sorted([(time, high) for time in rises] + [(time, 0.0) for time in falls])
    points, level = [(0.0, 0.0 if not edges or edges[0][1] else high)], None
    level = points[0][1]
    for time, target in edges:
        points += [(time - edge / 2, level), (time + edge / 2, target)]
        level = target
    return points


def clock_points(end, high=PERIOD / 2):
    rises = np.arange(PERIOD, end, PERIOD)
    return pulse_points(rises, rises + high)


def sample(points, time):
    corners = np.array(points)
    return np.interp(time, corners[:, 0], corners[:, 1])


class Bench:
    """Conversions of an ideal interpolator: capture at K*T - interval, E0 at K*T, recharge from E0 + T/2."""

    def __init__(self, stretch=32.0, end=None, stop_shift=0.0, ripple_start=None, clock_high=PERIOD / 2):
        self.stretch = stretch
        self.clock_high = clock_high
        self.ripple_start = ripple_start
        self.stop_shift = stop_shift
        self.conversions = []
        self.end = end

    def add(self, cycle, interval, code, ovf=0, unf=0, cross_shift=0.0, crosses=True):
        self.conversions.append(dict(cycle=cycle, interval=interval, code=code, ovf=ovf, unf=unf,
                                     cross_shift=cross_shift, crosses=crosses))
        return self

    def waves(self):
        last = max(item["cycle"] for item in self.conversions)
        end = self.end or (last + 70) * PERIOD
        time = np.arange(0, end, STEP)
        captures = [item["cycle"] * PERIOD - item["interval"] for item in self.conversions]
        columns = {"time": time,
                   "clk_src": sample(clock_points(end, self.clock_high), time),
                   "cap_src": sample(pulse_points(captures, [t + 2 * PERIOD for t in captures]), time)}

        ramp = [(0.0, VSTART)]
        done_rises, done_falls, bits, flags = [], [], {bit: [(0.0, 0.0)] for bit in range(6)}, {"ovf": [(0.0, 0.0)], "unf": [(0.0, 0.0)]}
        rst_rises, rst_falls = [], []
        for item, capture in zip(self.conversions, captures):
            e0 = item["cycle"] * PERIOD
            depth = DISCHARGE * item["interval"]
            slope = DISCHARGE / self.stretch
            cross = e0 + PERIOD / 2 + item["cross_shift"] + depth / slope
            stop = (np.floor(cross / PERIOD) + 2) * PERIOD
            top = VSTART + slope * (stop - cross) if item["crosses"] else VSTART - 0.1
            if not item["crosses"]:
                slope = 0.0
            start = e0 + PERIOD / 2 + item["cross_shift"]
            ramp += [(capture, VSTART), (e0, VSTART - depth), (start, VSTART - depth),
                     (stop, top), (stop + PERIOD, VSTART)]
            done_falls.append(capture + 0.3e-9)
            done_rises.append(stop + 4 * PERIOD)
            rst_falls.append(capture + 0.2e-9)
            rst_rises.append(stop + 0.2e-9)
            for bit in range(6):
                level = VDD * ((item["code"] >> bit) & 1)
                bits[bit] += [(stop, bits[bit][-1][1]), (stop + EDGE, level)]
            for name in ("ovf", "unf"):
                flags[name] += [(stop, flags[name][-1][1]), (stop + EDGE, VDD * item[name])]
        ramp.append((end, VSTART))
        columns["ramp"] = sample(ramp, time)
        columns["vstart"] = np.full_like(time, VSTART)
        columns["done"] = VDD - sample(pulse_points(done_falls, done_rises), time)
        columns["rst"] = VDD - sample(pulse_points(rst_falls, rst_rises), time)
        e0s = [item["cycle"] * PERIOD + self.stop_shift for item in self.conversions]
        columns["stop"] = sample(pulse_points([t + 0.2e-9 for t in e0s], [t + PERIOD + 0.2e-9 for t in e0s]), time)
        for bit in range(6):
            columns[f"code{bit}"] = sample(bits[bit] + [(end, bits[bit][-1][1])], time)
        for name in ("ovf", "unf"):
            columns[name] = sample(flags[name] + [(end, flags[name][-1][1])], time)
        columns["rstn_src"] = np.full_like(time, VDD)
        columns["i_vdd"] = np.full_like(time, 150e-6)
        # Supply ripple
        columns["vdd_src"] = np.full_like(time, VDD)
        if self.ripple_start is not None:
            square = np.where(np.mod(time - self.ripple_start, 50e-9) < 25e-9, 25e-3, -25e-3)
            columns["vdd_src"] += np.where(time > self.ripple_start, square, 0.0)
        return columns


def boundary_waves(offsets, taken_before=0.0, either=(), first=4, spacing=3, settle=None):
    """The boundary bench's waveforms: capture k lies offsets[k] from the falling clock edge at
    (first + spacing k + 1/2) T. The gate latch sets 0.3 ns after each capture; a capture before
    taken_before, or one whose number is in either with its outcome flipped, is taken at that edge (SEEN
    high 0.5 ns after it, or settle[k] after it, latch cleared 0.3 ns after the rising edge half a period
    later), else at the next."""
    settle = settle or {}
    falls = [(first + spacing * number + 0.5) * PERIOD for number in range(len(offsets))]
    end = falls[-1] + 2.5 * PERIOD
    time = np.arange(0, end, STEP / 4)
    captures = [fall + offset for fall, offset in zip(falls, offsets)]
    sets, clears, seen_rises, seen_falls = [], [], [], []
    for number, (fall, capture, offset) in enumerate(zip(falls, captures, offsets)):
        taken = (offset < taken_before) != (number in either)
        edge = fall if taken else fall + PERIOD
        sets.append(capture + 0.3e-9)
        clears.append(edge + PERIOD / 2 + 0.3e-9)
        seen_rises.append(edge + settle.get(number, 0.5e-9))
        seen_falls.append(edge + PERIOD + 0.5e-9)
    return {"time": time,
            "clk_src": sample(clock_points(end), time),
            "cap_src": sample(pulse_points(captures, [t + PERIOD for t in captures]), time),
            "gate": sample(pulse_points(sets, clears), time),
            "seen": sample(pulse_points(seen_rises, seen_falls), time)}


def write(columns, path):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name if name in ('time', 'i_vdd') else f'v({name})':<16}" for name in names)
    np.savetxt(path, data, fmt="%.8e", header=header, comments=" ")
    return path


# Code histogram of the model bench (codes.csv)
CODES_HEADER = "interval_ns,code,ovf,unf"
CODES_CASE = "cases/codes.csv"
CASE_MOVED = {30: -0.25}


def codes_rows(count=2000, moved=None):
    """Intervals in ns and codes of an ideal quantizer over 0.5 to 1.5 periods, evenly spaced.

    Code k starts at k - 0.5 LSB, moved by moved[k] LSB."""
    moved = moved or {}
    transitions = np.array([code - 0.5 + moved.get(code, 0.0) for code in range(65)])
    intervals = np.linspace(PERIOD / 2, 1.5 * PERIOD, count)
    codes = np.searchsorted(transitions, 32 * intervals / PERIOD, side="right") - 1
    return intervals * 1e9, codes


def codes_text(intervals_ns, codes):
    lines = [CODES_HEADER] + [f"{interval:.6f},{code},0,0" for interval, code in zip(intervals_ns, codes)]
    return "\n".join(lines) + "\n"


def case_text():
    """tests/cases/codes.csv: 2000 conversions whose code 30 starts 0.25 LSB early (DNL -0.25 at 29, +0.25 at 30)."""
    return codes_text(*codes_rows(moved=CASE_MOVED))


if __name__ == "__main__":
    from pathlib import Path

    target = Path(__file__).parent / CODES_CASE
    target.write_text(case_text())
    print(f"wrote {target}")
