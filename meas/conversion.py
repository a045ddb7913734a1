"""Conversions found in a bench's waveforms"""

import dataclasses

import numpy as np

from meas.waves import PERIOD, MeasureError, crossings, first_after

CODE_BITS = [f"code{bit}" for bit in range(6)]
NEEDED = ["cap_src", "clk_src", "done", "ovf", "unf", "stop", *CODE_BITS]


@dataclasses.dataclass
class Conversion:
    index: int
    capture: float
    e0: float
    done: float
    code: int
    ovf: bool
    unf: bool
    cross: float | None

    @property
    def interval(self):
        return self.e0 - self.capture

    @property
    def ideal(self):
        """The interval in LSB, 32 * interval / T."""
        return 32 * self.interval / PERIOD

    def crossing(self):
        if self.cross is None:
            raise MeasureError(f"conversion {self.index}: RAMP never rose over VSTART after E0 + T")
        return self.cross

    def flags(self):
        return [name for name, raised in (("OVF", self.ovf), ("UNF", self.unf)) if raised]

    def describe(self):
        cross = "none" if self.cross is None else f"{(self.cross - self.e0) * 1e9:.4f} ns after E0"
        return (f"conversion {self.index}: interval {self.interval * 1e12:.1f} ps ({self.ideal:.2f} LSB), "
                f"code {self.code}, flags {' '.join(self.flags()) or 'none'}, crossing {cross}")


def edges(waves, vdd):
    """Crossings through half the supply that every conversion search needs: captures, clock edges, STOP's
    rises and DONE's rises and falls."""
    half = vdd / 2
    time = waves["time"]
    found = {"captures": crossings(time, waves["cap_src"], half, "rise")}
    if not len(found["captures"]):
        raise MeasureError("no capture edge in the waveforms")
    found["rises"] = crossings(time, waves["clk_src"], half, "rise")
    found["falls"] = crossings(time, waves["clk_src"], half, "fall")
    found["stops"] = crossings(time, waves["stop"], half, "rise")
    found["done_rises"] = crossings(time, waves["done"], half, "rise")
    found["done_falls"] = crossings(time, waves["done"], half, "fall")
    return found


def find(waves, vdd):
    """Every capture edge of the bench, with the conversion that it started."""
    half = vdd / 2
    time = waves["time"]
    found_edges = edges(waves, vdd)
    captures, rises, falls = found_edges["captures"], found_edges["rises"], found_edges["falls"]
    stops, done_rises, done_falls = found_edges["stops"], found_edges["done_rises"], found_edges["done_falls"]
    above = waves["ramp"] - waves["vstart"] if "ramp" in waves and "vstart" in waves else None
    ramp_rises = crossings(time, above, 0.0, "rise") if above is not None else np.array([])

    found = []
    for index, capture in enumerate(captures, 1):
        following = captures[index] if index < len(captures) else time[-1]
        fall = first_after(falls, capture)
        e0 = first_after(rises, fall) if fall is not None else None
        if e0 is None:
            raise MeasureError(f"conversion {index}: no clock edge E0 after the capture edge")
        stop = first_after(stops, capture, following)
        if stop is not None and not e0 < stop < e0 + PERIOD / 2:
            raise MeasureError(f"conversion {index}: STOP rose at {stop * 1e9:.3f} ns, so the logic took another "
                               f"clock edge than E0 at {e0 * 1e9:.3f} ns")
        fell = first_after(done_falls, capture - 0.1 * PERIOD, following)
        if fell is None:
            raise MeasureError(f"conversion {index}: DONE never fell, so the capture was not taken")
        done = first_after(done_rises, fell, following)
        if done is None:
            raise MeasureError(f"conversion {index}: DONE never rose again before the next capture or the end")
        bits = [np.interp(done, time, waves[name]) > half for name in CODE_BITS]
        code = sum(int(bit) << position for position, bit in enumerate(bits))
        ovf = np.interp(done, time, waves["ovf"]) > half
        unf = np.interp(done, time, waves["unf"]) > half
        cross = first_after(ramp_rises, e0 + PERIOD, done)
        found.append(Conversion(index, float(capture), e0, done, code, bool(ovf), bool(unf), cross))
    return found


@dataclasses.dataclass
class Decided:
    """A capture of a sweep across E0's boundary, with the edge that STOP names as its E0."""
    index: int
    capture: float
    fall: float
    e0: float | None
    code: int | None
    ovf: bool
    unf: bool
    miss: bool

    @property
    def offset(self):
        """Time from the nearest falling clock edge to the capture, positive after it."""
        return self.capture - self.fall

    @property
    def taken_there(self):
        """Whether E0 is the rising edge half a period after that falling edge (else the one after)."""
        return self.e0 is not None and self.e0 - self.fall < PERIOD

    def flags(self):
        raised = [name for name, up in (("OVF", self.ovf), ("UNF", self.unf), ("MISS", self.miss)) if up]
        return raised + ([] if self.e0 is not None else ["no STOP"])

    def error_lsb(self):
        """|CODE - 32 (E0 - capture) / T|, against the edge that STOP names."""
        return abs(self.code - 32 * (self.e0 - self.capture) / PERIOD)

    def describe(self):
        if self.e0 is None:
            return f"capture {self.index}: {self.offset * 1e12:+.1f} ps from the falling edge, no STOP, flags {' '.join(self.flags())}"
        edge = "the next rising edge" if self.taken_there else "the rising edge after it"
        return (f"capture {self.index}: {self.offset * 1e12:+.1f} ps from the falling edge, STOP names {edge}, "
                f"interval {32 * (self.e0 - self.capture) / PERIOD:.2f} LSB, code {self.code}, "
                f"error {self.error_lsb():.2f} LSB, flags {' '.join(self.flags()) or 'none'}")


DECIDED_NEEDED = NEEDED + ["miss"]


def find_decided(waves, vdd):
    """Every capture of the bench with the clock edge that STOP names as its E0, and its code at DONE."""
    half = vdd / 2
    time = waves["time"]
    found_edges = edges(waves, vdd)
    captures, rises, falls = found_edges["captures"], found_edges["rises"], found_edges["falls"]
    if not len(rises) or not len(falls):
        raise MeasureError("no clock edges in the waveforms")
    stops, done_rises = found_edges["stops"], found_edges["done_rises"]

    found = []
    for index, capture in enumerate(captures, 1):
        following = captures[index] if index < len(captures) else time[-1]
        fall = float(falls[np.argmin(np.abs(falls - capture))])
        if abs(capture - fall) > PERIOD / 4:
            raise MeasureError(f"capture {index} at {capture * 1e9:.4f} ns is not near a falling clock edge")
        stop = first_after(stops, capture, following)
        e0 = code = None
        read_at = first_after(done_rises, capture + PERIOD, following)
        if stop is not None:
            before = rises[rises < stop]
            if not len(before) or stop - before[-1] > PERIOD / 2:
                raise MeasureError(f"capture {index}: STOP rose at {stop * 1e9:.3f} ns, more than half a period "
                                   "after any rising clock edge")
            e0 = float(before[-1])
            if e0 < capture:
                raise MeasureError(f"capture {index}: STOP names the edge at {e0 * 1e9:.3f} ns, before the capture")
            read_at = first_after(done_rises, stop, following)
        if read_at is None:
            raise MeasureError(f"capture {index}: DONE never rose again before the next capture or the end")
        bits = [np.interp(read_at, time, waves[name]) > half for name in CODE_BITS]
        if e0 is not None:
            code = sum(int(bit) << position for position, bit in enumerate(bits))
        flag = {name: bool(np.interp(read_at, time, waves[name]) > half) for name in ("ovf", "unf", "miss")}
        found.append(Decided(index, float(capture), fall, e0, code, **flag))
    return found
