"""Figures of the Dart-Stretch benches"""

import numpy as np

from meas.waves import PERIOD, MeasureError, crossings, first_after

IDLE_TOLERANCE = 1e-3

# Receiver bridge delay of the top level (dart_receiver in cells/dart_top.spice)
RECEIVER_DELAY = 10e-12
LAG_LIMIT = 1e-12


def code_errors(conversions):
    """Raw error, and error after a gain and offset fit through the first and last conversion, in LSB."""
    if len(conversions) < 3:
        raise MeasureError(f"the code bench needs at least 3 conversions, and found {len(conversions)}")
    for conversion in conversions:
        if conversion.flags():
            raise MeasureError(f"conversion {conversion.index} raised {' and '.join(conversion.flags())}, so its code is no measurement")
    ideal = np.array([conversion.ideal for conversion in conversions])
    code = np.array([conversion.code for conversion in conversions], dtype=float)
    raw = np.abs(code - ideal)

    # Fit through the end points
    first, last = 0, len(conversions) - 1
    if ideal[last] - ideal[first] < 1:
        raise MeasureError("the first and last intervals are less than 1 LSB apart, so no gain can be fitted")
    gain = (code[last] - code[first]) / (ideal[last] - ideal[first])
    if gain <= 0:
        raise MeasureError(f"the code falls as the interval grows (gain {gain:.3f})")
    offset = code[first] - gain * ideal[first]
    fitted = np.abs((code - offset) / gain - ideal)
    return float(raw.max()), float(fitted.max()), float(gain), float(offset)


def stretch_factor(conversions):
    """Change of the crossing time after E0 over the change of the interval, from the first and last conversion."""
    if len(conversions) < 2:
        raise MeasureError(f"the stretch bench needs two conversions, and found {len(conversions)}")
    first, last = conversions[0], conversions[-1]
    step = last.interval - first.interval
    if abs(step) < 0.1 * PERIOD:
        raise MeasureError(f"the two intervals differ by only {step * 1e12:.1f} ps")
    return ((last.crossing() - last.e0) - (first.crossing() - first.e0)) / step


def ripple_shifts(conversions):
    """Shift of each rippled conversion's crossing against the first, ripple-free one, divided by 32, in seconds."""
    if len(conversions) < 2:
        raise MeasureError(f"the ripple bench needs a ripple-free conversion and rippled ones, and found {len(conversions)}")
    reference = conversions[0]
    shifts = []
    for conversion in conversions[1:]:
        if abs(conversion.interval - reference.interval) > 1e-12:
            raise MeasureError(f"conversion {conversion.index} has another interval than the ripple-free one "
                               f"({conversion.interval * 1e12:.2f} against {reference.interval * 1e12:.2f} ps)")
        delay = conversion.crossing() - conversion.capture
        shifts.append((delay - (reference.crossing() - reference.capture)) / 32)
    return shifts


def supply_swings(waves, conversions):
    """Peak-to-peak of the bench's supply source, before its 1 ohm, from each capture to its DONE."""
    time = waves["time"]
    swings = []
    for conversion in conversions:
        inside = (time >= conversion.capture) & (time <= conversion.done)
        swings.append(float(np.ptp(waves["vdd_src"][inside])))
    return swings


def check_ripple(swings, quiet=1e-3, low=45e-3, high=55e-3):
    """The first conversion must be ripple-free and every other one rippled, about 50 mV peak to peak."""
    if swings[0] > quiet:
        raise MeasureError(f"the reference conversion sees {swings[0] * 1e3:.1f} mV of supply swing, not a quiet supply")
    for number, swing in enumerate(swings[1:], 2):
        if not low <= swing <= high:
            raise MeasureError(f"conversion {number} sees {swing * 1e3:.1f} mV of supply swing, not the 50 mV ripple")


def worst(values):
    """The value of largest magnitude."""
    if not len(values):
        raise MeasureError("no values to take the worst of")
    return max(values, key=abs)


def idle_after(waves, vdd, capture, until, vstart_idle):
    """Clock cycles from a capture edge until DONE is high, RST on, RAMP at VSTART and VSTART at its idle value, and stay so.

    The conditions are judged once a cycle, a quarter period before each rising clock edge, away from the
    comparator's kicks."""
    time = waves["time"]
    half = vdd / 2
    edges = crossings(time, waves["clk_src"], half, "rise")
    points = edges[(edges > capture) & (edges < until)] - PERIOD / 4
    points = points[points > capture]
    if not len(points):
        raise MeasureError("no clock edge between the capture and the end of its window")
    sample = {name: np.interp(points, time, waves[name]) for name in ("done", "rst", "ramp", "vstart")}
    idle = ((sample["done"] > half) & (sample["rst"] > half)
            & (np.abs(sample["ramp"] - sample["vstart"]) <= IDLE_TOLERANCE)
            & (np.abs(sample["vstart"] - vstart_idle) <= IDLE_TOLERANCE))
    if not idle[-1]:
        raise MeasureError(f"not idle at {points[-1] * 1e9:.2f} ns, the end of the window after the capture at {capture * 1e9:.2f} ns")
    busy = np.nonzero(~idle)[0]
    first = busy[-1] + 1 if len(busy) else 0
    return (points[first] - capture) / PERIOD


def window_mean(waves, name, start, end):
    """Mean of a column over a window, weighted by time (trapezoid rule)."""
    time, value = waves["time"], waves[name]
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.2f} to {end * 1e9:.2f} ns is not inside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (end - start))


def reset_pulses(waves, vdd):
    """Falling edges of the RST_N source."""
    return crossings(waves["time"], waves["rstn_src"], vdd / 2, "fall")


def vstart_before(waves, when):
    """VSTART averaged over the cycle before a time, the idle reference."""
    return window_mean(waves, "vstart", when - PERIOD, when)


def bridge_lags(waves, events, vdd, conversions):
    """Lateness of the logic's CAPTURE and E0 events against the receiver crossings that caused them.

    adc_bridge takes an edge at the time point where it finds it, so a long step there makes the logic
    late; the decks force short steps around each capture and E0 edge."""
    time, half = waves["time"], vdd / 2
    capture_rx = crossings(time, waves["capture_rx"], half, "rise")
    clock_rx = crossings(time, waves["clk_rx"], half, "rise")
    lags = []
    for conversion in conversions:
        pairs = ((capture_rx, events["xdut.capture_d"]["rise"], conversion.capture),
                 (clock_rx, events["xdut.clk_d"]["rise"], conversion.e0))
        for analog, digital, source in pairs:
            cause = first_after(analog, source)
            effect = first_after(digital, cause - 1e-12) if cause is not None else None
            if effect is None:
                raise MeasureError(f"conversion {conversion.index}: a receiver crossing or its logic event is missing")
            lags.append(effect - RECEIVER_DELAY - cause)
    return lags


def check_lags(lags):
    """The worst lag, which must lie within the limit."""
    late = worst(lags)
    if late > LAG_LIMIT or late < -LAG_LIMIT:
        raise MeasureError(f"a logic event is {late * 1e12:.2f} ps off its receiver crossing, more than {LAG_LIMIT * 1e12:.0f} ps")
    return late
