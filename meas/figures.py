"""Figures of the Dart-Stretch benches"""

import numpy as np

from meas.waves import PERIOD, MeasureError, crossings, first_after

IDLE_TOLERANCE = 1e-3
IREF_OPEN_IDLE = ("DONE high, STOP low and RAMP within 1 mV of VSTART, a quarter period before every rising clock edge "
                  "from then to the end of the run")
RIPPLE_PERIOD = 50e-9

# A capture this many cycles after DONE still counts as back to back: the bench's captures are fixed,
# its codes are not, and the filters that carry the history have time constants of 1 us and more.
BACK_TO_BACK_CYCLES = 4


def code_errors(conversions):
    """Raw error, error after a gain and offset fit through the first and last conversion, the fit's gain and intercept, and the codes' mean offset, in LSB."""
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
    intercept = code[first] - gain * ideal[first]
    fitted = np.abs((code - intercept) / gain - ideal)

    # Offset of the codes
    # The mean of code less 32 dt/T over the bench's intervals, whose fractions of an LSB spread evenly
    # over one LSB: codes of round(32 dt/T) give about 0 and codes one lower about -1. The two end codes
    # alone would read it only to the nearest half LSB.
    offset = float(np.mean(code - ideal))
    return float(raw.max()), float(fitted.max()), float(gain), float(intercept), float(offset)


def stretch_factor(conversions):
    """Change of the crossing time after E0 over the change of the interval, from the first and last conversion."""
    if len(conversions) < 2:
        raise MeasureError(f"the stretch bench needs two conversions, and found {len(conversions)}")
    first, last = conversions[0], conversions[-1]
    step = last.interval - first.interval
    if abs(step) < 0.1 * PERIOD:
        raise MeasureError(f"the two intervals differ by only {step * 1e12:.1f} ps")
    return ((last.crossing() - last.e0) - (first.crossing() - first.e0)) / step


def ripple_shifts(rippled, quiet):
    """Shift of each rippled conversion's crossing against the same conversion of the ripple-free run, divided by 32, in seconds."""
    if not rippled or not quiet:
        raise MeasureError("the ripple bench needs a rippled run and a ripple-free run, each with its conversions")
    if len(rippled) != len(quiet):
        raise MeasureError(f"the rippled run has {len(rippled)} conversions and the ripple-free run {len(quiet)}")
    shifts = []
    for with_ripple, without in zip(rippled, quiet):
        if abs(with_ripple.capture - without.capture) > 1e-12 or abs(with_ripple.interval - without.interval) > 1e-12:
            raise MeasureError(f"conversion {with_ripple.index} has another capture or interval in the two runs "
                               f"({with_ripple.capture * 1e9:.4f} ns, {with_ripple.interval * 1e12:.2f} ps against "
                               f"{without.capture * 1e9:.4f} ns, {without.interval * 1e12:.2f} ps)")
        delay = with_ripple.crossing() - with_ripple.capture
        shifts.append((delay - (without.crossing() - without.capture)) / 32)
    return shifts


def supply_swings(waves, conversions):
    """Peak-to-peak of the bench's supply source, before its 1 ohm, from each capture to its DONE."""
    time = waves["time"]
    swings = []
    for conversion in conversions:
        inside = (time >= conversion.capture) & (time <= conversion.done)
        swings.append(float(np.ptp(waves["vdd_src"][inside])))
    return swings


def check_ripple(rippled, quiet, quiet_limit=1e-3, low=45e-3, high=55e-3):
    """Each conversion of the rippled run must see about 50 mV peak to peak, and each of the other run a quiet supply."""
    for number, swing in enumerate(quiet, 1):
        if swing > quiet_limit:
            raise MeasureError(f"conversion {number} of the ripple-free run sees {swing * 1e3:.1f} mV of supply swing, not a quiet supply")
    for number, swing in enumerate(rippled, 1):
        if not low <= swing <= high:
            raise MeasureError(f"conversion {number} of the rippled run sees {swing * 1e3:.1f} mV of supply swing, not the 50 mV ripple")


def ripple_phases(waves, vdd, conversions, period=RIPPLE_PERIOD):
    """Phase of each capture in the supply ripple after the last falling ripple edge, in eighths of its period."""
    falls = crossings(waves["time"], waves["vdd_src"], vdd, "fall")
    phases = []
    for conversion in conversions:
        before = falls[falls < conversion.capture]
        if not len(before):
            raise MeasureError(f"conversion {conversion.index}: no falling ripple edge before its capture")
        phases.append(8 * ((conversion.capture - before[-1]) % period) / period)
    return phases


def check_phases(phases):
    """Eight conversions must meet each eighth of the ripple period once, on it or up to three quarters of an eighth past it."""
    if sorted(int(phase + 0.25) % 8 for phase in phases) != list(range(8)):
        raise MeasureError(f"the captures meet the ripple at the eighths {phases}, not at each of the eight once")


def history_shifts(conversions):
    """Shift of each repeated conversion's crossing against the first one's, divided by 32, in seconds."""
    if len(conversions) < 2:
        raise MeasureError(f"the history bench needs a first conversion and repeated ones, and found {len(conversions)}")
    first = conversions[0]
    shifts = []
    for conversion in conversions[1:]:
        if abs(conversion.interval - first.interval) > 1e-12:
            raise MeasureError(f"conversion {conversion.index} has another interval than the first "
                               f"({conversion.interval * 1e12:.2f} against {first.interval * 1e12:.2f} ps)")
        delay = conversion.crossing() - conversion.capture
        shifts.append((delay - (first.crossing() - first.capture)) / 32)
    return shifts


def waits_after_done(conversions):
    """Clock cycles from each conversion's DONE to the next capture."""
    return [(after.capture - before.done) / PERIOD for before, after in zip(conversions, conversions[1:])]


def check_back_to_back(waits, most=BACK_TO_BACK_CYCLES):
    """Each capture after the first must come after DONE and within a few cycles of it."""
    for number, wait in enumerate(waits, 2):
        if not 0 < wait <= most:
            raise MeasureError(f"conversion {number} was captured {wait:.2f} cycles after DONE, not back to back "
                               f"(within {most} cycles)")


def worst(values):
    """The value of largest magnitude."""
    if not len(values):
        raise MeasureError("no values to take the worst of")
    return max(values, key=abs)


def cycle_samples(waves, vdd, capture, until, names):
    """Times a quarter period before each rising clock edge between a capture and a time, and the named columns there.

    These points lie away from the comparator's kicks."""
    time = waves["time"]
    edges = crossings(time, waves["clk_src"], vdd / 2, "rise")
    points = edges[(edges > capture) & (edges < until)] - PERIOD / 4
    points = points[points > capture]
    if not len(points):
        raise MeasureError("no clock edge between the capture and the end of its window")
    return points, {name: np.interp(points, time, waves[name]) for name in names}


def lasting_from(points, idle):
    """Index of the first point from which idle holds to the last point, or None if it does not hold at the last."""
    if not idle[-1]:
        return None
    busy = np.nonzero(~idle)[0]
    return int(busy[-1] + 1) if len(busy) else 0


def idle_after(waves, vdd, capture, until, vstart_idle):
    """Clock cycles from a capture edge until DONE is high, RST on, RAMP at VSTART and VSTART at its idle value, and stay so."""
    half = vdd / 2
    points, sample = cycle_samples(waves, vdd, capture, until, ("done", "rst", "ramp", "vstart"))
    idle = ((sample["done"] > half) & (sample["rst"] > half)
            & (np.abs(sample["ramp"] - sample["vstart"]) <= IDLE_TOLERANCE)
            & (np.abs(sample["vstart"] - vstart_idle) <= IDLE_TOLERANCE))
    first = lasting_from(points, idle)
    if first is None:
        raise MeasureError(f"not idle at {points[-1] * 1e9:.2f} ns, the end of the window after the capture at {capture * 1e9:.2f} ns")
    return (points[first] - capture) / PERIOD


def flagged_and_idle(waves, vdd):
    """With the reference open: 1 if the one conversion ended with UNF or OVF, else 0; clock cycles from its capture
    until idle as IREF_OPEN_IDLE says; and a line on what was seen.

    A run that never comes back to idle gives its own length after the capture, a lower bound."""
    time, half = waves["time"], vdd / 2
    captures = crossings(time, waves["cap_src"], half, "rise")
    if len(captures) != 1:
        raise MeasureError(f"the IREF-open bench needs one capture edge, and found {len(captures)}")
    capture = float(captures[0])
    fell = first_after(crossings(time, waves["done"], half, "fall"), capture - 0.1 * PERIOD)
    if fell is None:
        raise MeasureError("DONE never fell, so the capture was not taken")
    rose = first_after(crossings(time, waves["done"], half, "rise"), fell)
    if rose is None:
        flagged, seen = 0, "DONE never rose again"
    else:
        raised = [name.upper() for name in ("ovf", "unf") if np.interp(rose, time, waves[name]) > half]
        code = sum(int(np.interp(rose, time, waves[f"code{bit}"]) > half) << bit for bit in range(6))
        flagged = int(bool(raised))
        seen = (f"DONE rose {(rose - capture) / PERIOD:.2f} cycles after the capture with code {code} "
                f"and flags {' '.join(raised) or 'none'}")

    points, sample = cycle_samples(waves, vdd, capture, time[-1], ("done", "stop", "ramp", "vstart"))
    idle = ((sample["done"] > half) & (sample["stop"] < half)
            & (np.abs(sample["ramp"] - sample["vstart"]) <= IDLE_TOLERANCE))
    first = lasting_from(points, idle)
    if first is None:
        return flagged, (time[-1] - capture) / PERIOD, seen + "; not idle at the end of the run, so idle_cycles is the run's length after the capture"
    return flagged, (points[first] - capture) / PERIOD, seen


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


def boundary_decisions(waves, vdd):
    """Each capture of the boundary bench: its offset from the nearest falling clock edge, whether the gate
    latch was cleared half a period after that edge (taken there) or a period and a half after it, and
    whether SEEN was high as the logic reads it after the rising edge half a period after the falling edge
    (a quarter period later, while the clear's enable is held).

    Offsets are positive for captures after the edge."""
    time, half = waves["time"], vdd / 2
    captures = crossings(time, waves["cap_src"], half, "rise")
    if not len(captures):
        raise MeasureError("no capture edge in the waveforms")
    falls = crossings(time, waves["clk_src"], half, "fall")
    rises = crossings(time, waves["clk_src"], half, "rise")
    sets = crossings(time, waves["gate"], half, "rise")
    clears = crossings(time, waves["gate"], half, "fall")
    if not len(falls) or not len(rises):
        raise MeasureError("no clock edges in the waveforms")
    found = []
    for number, capture in enumerate(captures, 1):
        fall = float(falls[np.argmin(np.abs(falls - capture))])
        if abs(capture - fall) > PERIOD / 4:
            raise MeasureError(f"capture {number} at {capture * 1e9:.4f} ns is not near a falling clock edge")
        set_at = first_after(sets, capture - 0.1 * PERIOD, capture + PERIOD / 2)
        if set_at is None:
            raise MeasureError(f"capture {number}: the gate latch did not set")
        clear = first_after(clears, set_at, fall + 2 * PERIOD)
        if clear is None:
            raise MeasureError(f"capture {number}: the gate latch was not cleared within two periods of the falling edge")
        edge = rises[rises < clear]
        if not len(edge):
            raise MeasureError(f"capture {number}: no rising clock edge before the latch cleared")
        after = (edge[-1] - fall) / PERIOD
        if abs(after - 0.5) < 0.1:
            taken = True
        elif abs(after - 1.5) < 0.1:
            taken = False
        else:
            raise MeasureError(f"capture {number}: the latch cleared at the rising edge {after:.2f} periods after the falling "
                               "edge, neither half a period nor a period and a half")
        read_high = bool(np.interp(fall + 0.75 * PERIOD, time, waves["seen"]) > half)
        found.append((float(capture - fall), taken, read_high))
    return found


def boundary_captures(waves, vdd):
    """Each capture of the boundary bench as (offset, taken there); SEEN must agree with the latch."""
    found = []
    for number, (offset, taken, read_high) in enumerate(boundary_decisions(waves, vdd), 1):
        if read_high != taken:
            raise MeasureError(f"capture {number}: SEEN is {'high' if read_high else 'low'} after the rising edge after the "
                               f"falling edge, but the latch was cleared {'there' if taken else 'a period later'}")
        found.append((offset, taken))
    return found


def boundary_window(captures):
    """How early before its falling edge a capture may already be missed there, and how late after it a capture
    may still be taken there, in seconds after the edge, each to half a step of the sweep.

    Where every capture taken comes before every one missed, both are the midpoint between the latest taken
    and the earliest missed. Near a flop's balance point captures may go either way; the window then spans
    them."""
    taken = sorted(offset for offset, was in captures if was)
    missed = sorted(offset for offset, was in captures if not was)
    offsets = np.sort([offset for offset, _ in captures])
    if len(offsets) < 2:
        raise MeasureError(f"the sweep has {len(offsets)} captures, too few for a boundary")
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        raise MeasureError("two captures of the sweep lie at the same offset from their edge")
    step = float(np.median(steps))
    # Beyond the sweep: the boundary lies before its first capture or after its last, and half a step past
    # that end stands in for it, a bound that the row fails as long as the sweep spans the row's limits
    if not taken:
        return float(offsets[0]) - step / 2, float(offsets[0]) - step / 2
    if not missed:
        return float(offsets[-1]) + step / 2, float(offsets[-1]) + step / 2
    if np.mean(taken) >= np.mean(missed):
        raise MeasureError("captures after the edge were taken there and captures before it missed: the sweep's sense is reversed")
    if taken[-1] < missed[0]:
        middle = (taken[-1] + missed[0]) / 2
        return middle, middle
    return missed[0] - step / 2, taken[-1] + step / 2


def boundary_offset(window):
    """The end of the boundary's window farther from the edge, with its sign."""
    early, late = window
    return late if abs(late) >= abs(early) else early


def seen_settling(waves, vdd):
    """The latest time after a falling clock edge at which SEEN rose through half the supply, in seconds: near
    the boundary the flop takes longest to settle."""
    time, half = waves["time"], vdd / 2
    rises = crossings(time, waves["seen"], half, "rise")
    falls = crossings(time, waves["clk_src"], half, "fall")
    delays = []
    for rise in rises:
        before = falls[falls < rise]
        if not len(before):
            raise MeasureError(f"SEEN rose at {rise * 1e9:.3f} ns, before any falling clock edge")
        delays.append(rise - before[-1])
    if not delays:
        raise MeasureError("SEEN never rose")
    return float(max(delays))


def boundary_codes(decided):
    """The worst raw code error against the edge that STOP names, over the sweep's unflagged conversions, and
    the number of captures that raised a flag or started none. The sweep must hold captures taken at their
    falling edge and captures taken a period later, or it did not cross the whole circuit's boundary."""
    if len(decided) < 2:
        raise MeasureError(f"the sweep has {len(decided)} captures, too few to cross the boundary")
    clean = [one for one in decided if not one.flags()]
    sides = {one.taken_there for one in decided if one.e0 is not None}
    if sides != {True, False}:
        side = "at its falling edge" if True in sides else "a period later" if sides else "at no edge"
        raise MeasureError(f"every capture of the sweep that converted was taken {side}: the sweep does not "
                           "cross the whole circuit's boundary")
    there = [one.offset for one in decided if one.e0 is not None and one.taken_there]
    later = [one.offset for one in decided if one.e0 is not None and not one.taken_there]
    if np.mean(there) >= np.mean(later):
        raise MeasureError("captures after the edge were taken there and captures before it a period later: the "
                           "sweep's sense is reversed")
    worst = max((one.error_lsb() for one in clean), default=None)
    if worst is None:
        raise MeasureError("every capture of the sweep raised a flag or started no conversion")
    return {"error_lsb": worst, "flagged": len(decided) - len(clean), "captures": len(decided)}


def sweep_span(decisions, step):
    """Offsets of the first capture and the count of captures, step apart, that cover the span where the
    boundary bench's decisions change, the latch's and SEEN's, and one step beyond it on each side."""
    ends = []
    for kind, column in (("the latch's", 1), ("SEEN's", 2)):
        yes = [item[0] for item in decisions if item[column]]
        no = [item[0] for item in decisions if not item[column]]
        if not yes or not no:
            raise MeasureError(f"{kind} decision does not change inside the boundary bench's sweep, so there is no "
                               "span to convert")
        ends += [max(yes), min(no)]
    low, high = min(ends), max(ends)
    first = low - step
    count = int(np.floor((high + step - first) / step + 1e-6)) + 1
    return first, count
