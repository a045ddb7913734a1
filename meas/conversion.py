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


def find(waves, vdd):
    """Every capture edge of the bench, with the conversion that it started."""
    half = vdd / 2
    time = waves["time"]
    captures = crossings(time, waves["cap_src"], half, "rise")
    if not len(captures):
        raise MeasureError("no capture edge in the waveforms")
    rises = crossings(time, waves["clk_src"], half, "rise")
    falls = crossings(time, waves["clk_src"], half, "fall")
    done_rises = crossings(time, waves["done"], half, "rise")
    done_falls = crossings(time, waves["done"], half, "fall")
    stops = crossings(time, waves["stop"], half, "rise")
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
