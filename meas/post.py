"""Post script of the Dart-Stretch benches"""

import argparse
import sys

from meas import conversion, figures
from meas.waves import PERIOD, MeasureError, read, report, run_folder, supply_volts

RIPPLE_PHASES = 8
RIPPLE_TABLE = "shifts.csv"
RIPPLE_TABLE_HEADER = "conversion,phase_eighths,shift_ps"


def timed(waves, vdd):
    """The conversions, each described."""
    found = conversion.find(waves, vdd)
    for one in found:
        print(one.describe())
    return found


def code(waves, vdd):
    found = timed(waves, vdd)
    raw, fitted, gain, intercept, offset = figures.code_errors(found)
    print(f"fit through the end points: gain {gain:.4f}, intercept {intercept:+.3f} LSB; mean of code less 32 dt/T {offset:+.3f} LSB")
    return {"raw_error_lsb": raw, "error_lsb": fitted, "offset_lsb": offset}


def stretch(waves, vdd):
    found = timed(waves, vdd)
    return {"factor": figures.stretch_factor(found)}


def ripple(rippled, quiet, vdd, table=None):
    """Shift of the rippled run's crossings against the ripple-free run's, from each run's waves.

    With a table path, each conversion's ripple phase and shift also go there as CSV."""
    found = {}
    for name, waves in (("rippled", rippled), ("ripple-free", quiet)):
        print(f"{name} run:")
        found[name] = timed(waves, vdd)
    swings = {name: figures.supply_swings(waves, found[name]) for name, waves in (("rippled", rippled), ("ripple-free", quiet))}
    for name, values in swings.items():
        print(f"supply source peak to peak in each conversion of the {name} run: " + ", ".join(f"{swing * 1e3:.1f}" for swing in values) + " mV")
    figures.check_ripple(swings["rippled"], swings["ripple-free"])
    if len(found["rippled"]) != RIPPLE_PHASES:
        raise MeasureError(f"the rippled run has {len(found['rippled'])} conversions, not one at each of {RIPPLE_PHASES} ripple phases")
    phases = figures.ripple_phases(rippled, vdd, found["rippled"])
    figures.check_phases(phases)
    shifts = figures.ripple_shifts(found["rippled"], found["ripple-free"])
    for one, phase, shift in zip(found["rippled"], phases, shifts):
        print(f"conversion {one.index}, {phase:.2f}/8 of a ripple period after a falling ripple edge: shift {shift * 1e12:+.2f} ps")
    if table is not None:
        write_ripple_table(table, found["rippled"], phases, shifts)
    return {"shift_ps": abs(figures.worst(shifts)) * 1e12}


def write_ripple_table(path, conversions, phases, shifts):
    """One line a conversion: its number, its ripple phase in eighths of a period and its shift in ps."""
    lines = [RIPPLE_TABLE_HEADER] + [f"{one.index},{phase:.4f},{shift * 1e12:.4f}"
                                     for one, phase, shift in zip(conversions, phases, shifts)]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


# The short bench's captures lie this far before and after a falling clock edge
SHORT_SIDE = 20e-12


def short(waves, vdd):
    """The captures beside a falling clock edge: the one before it converts 0.5 T + 20 ps and the one after it
    1.5 T - 20 ps, each with no flag. conversion.find holds STOP to the edge E0 that lies there."""
    found = timed(waves, vdd)
    if len(found) != 2:
        raise MeasureError(f"the short bench needs two conversions, and found {len(found)}")
    for one, expected in zip(found, (PERIOD / 2 + SHORT_SIDE, 1.5 * PERIOD - SHORT_SIDE)):
        if abs(one.interval - expected) > 1e-12:
            raise MeasureError(f"conversion {one.index} has an interval of {one.interval * 1e12:.1f} ps, not "
                               f"{expected * 1e12:.1f} ps: its capture is not {SHORT_SIDE * 1e12:.0f} ps from a falling edge")
        if one.flags():
            raise MeasureError(f"conversion {one.index} raised {' and '.join(one.flags())}, so its code is no measurement")
        print(f"interval {one.interval / PERIOD:.4f} periods, code {one.code} against 32 dt/T = {one.ideal:.2f}")
    shortest, longest = found
    return {"raw_error_lsb": max(abs(one.code - one.ideal) for one in found),
            "shortest_code": shortest.code, "longest_code": longest.code}


def boundary(waves, vdd):
    """E0's boundary against the falling clock edge, from captures swept across it."""
    captures = figures.boundary_captures(waves, vdd)
    for number, (offset, taken) in enumerate(captures, 1):
        print(f"capture {number}: {offset * 1e12:+.1f} ps from the falling edge, "
              f"{'taken there' if taken else 'taken at the next one'}")
    early, late = figures.boundary_window(captures)
    if all(taken for _, taken in captures) or not any(taken for _, taken in captures):
        print(f"every capture of the sweep was {'taken at' if captures[0][1] else 'missed by'} its falling edge: "
              f"the boundary lies beyond the sweep, and {late * 1e12:+.1f} ps is a bound")
    elif early == late:
        print(f"boundary {late * 1e12:+.1f} ps from the falling edge at CLK")
    else:
        print(f"captures from {early * 1e12:+.1f} to {late * 1e12:+.1f} ps from the falling edge at CLK went either way")
    offset = figures.boundary_offset((early, late))
    settle = figures.seen_settling(waves, vdd)
    print(f"SEEN rose at most {settle * 1e12:.0f} ps after its falling edge at CLK")
    return {"offset_ps": offset * 1e12, "window_ps": (late - early) * 1e12, "seen_settle_ps": settle * 1e12}


def history(waves, vdd):
    found = timed(waves, vdd)
    first = found[0]
    print(f"interval {first.interval * 1e12:.1f} ps, {first.interval / PERIOD:.4f} periods")
    waits = figures.waits_after_done(found)
    print("captures after the previous DONE: " + ", ".join(f"{wait:.2f}" for wait in waits) + " cycles")
    figures.check_back_to_back(waits)
    shifts = figures.history_shifts(found)
    for one, shift in zip(found[1:], shifts):
        print(f"conversion {one.index} against the first: shift {shift * 1e12:+.2f} ps")
    return {"shift_ps": abs(figures.worst(shifts)) * 1e12}


def iref_open(waves, vdd):
    judged = figures.IREF_OPEN_IDLE
    flagged, cycles, text = figures.flagged_and_idle(waves, vdd)
    print(text)
    print(f"idle judged as: {judged}")
    return {"flagged": flagged, "idle_cycles": cycles}


def reset(waves, vdd):
    found = conversion.find(waves, vdd)
    for one in found:
        print(one.describe())
    pulses = figures.reset_pulses(waves, vdd)
    if len(found) != 3 or len(pulses) != 1:
        raise MeasureError(f"the reset bench needs three conversions and one RST_N pulse, and found {len(found)} and {len(pulses)}")
    longest, pulsed, after = found
    if not pulsed.capture < pulses[0] < pulsed.done:
        raise MeasureError("the RST_N pulse does not fall inside the second conversion")
    idle = figures.vstart_before(waves, longest.capture)
    cycles = [figures.idle_after(waves, vdd, longest.capture, pulsed.capture, idle),
              figures.idle_after(waves, vdd, pulsed.capture, after.capture, idle)]
    print(f"idle after the longest conversion: {cycles[0]:.2f} cycles; after RST_N: {cycles[1]:.2f} cycles")

    # Conversion at the first DONE after RST_N
    wait = (after.capture - pulsed.done) / PERIOD
    if not 0 < wait <= 2:
        raise MeasureError(f"the last capture came {wait:.2f} cycles after DONE, not at the first clock after it")
    if abs(after.interval - longest.interval) > 1e-12:
        raise MeasureError("the conversion after RST_N has another interval than the first")
    shift = (after.crossing() - after.capture) - (longest.crossing() - longest.capture)
    print(f"conversion at the first DONE after RST_N: code {after.code} against {longest.code}, crossing moved {shift * 1e12:+.1f} ps")
    return {"idle_cycles": max(cycles), "recovery_error_lsb": abs(shift) / PERIOD}


def supply(waves, vdd):
    found = conversion.find(waves, vdd)
    for one in found:
        print(one.describe())
    if len(found) < 4:
        raise MeasureError(f"the supply bench needs four conversions, and found {len(found)}")
    current = figures.window_mean(waves, "i_vdd", found[0].capture, found[-1].done)
    return {"idd_ua": current * 1e6}


TIMED = ["ramp", "vstart"]
BOUNDARY_NEEDED = ["cap_src", "clk_src", "gate", "seen"]
RIPPLE_NEEDED = conversion.NEEDED + TIMED + ["vdd_src"]
BENCHES = {
    "code": (code, conversion.NEEDED + TIMED),
    "stretch": (stretch, conversion.NEEDED + TIMED),
    "short": (short, conversion.NEEDED + TIMED),
    "boundary": (boundary, BOUNDARY_NEEDED),
    "history": (history, conversion.NEEDED + TIMED),
    "iref_open": (iref_open, conversion.NEEDED + ["ramp", "vstart"]),
    "reset": (reset, conversion.NEEDED + ["ramp", "vstart", "rst", "rstn_src"]),
    "supply": (supply, conversion.NEEDED + ["i_vdd"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one Dart-Stretch bench from its waveforms")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--waves", help="wrdata file (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    function, needed = BENCHES[arguments.bench]

    def compute():
        path = arguments.waves or run_folder() / "waves.txt"
        vdd = arguments.vdd if arguments.vdd is not None else supply_volts()
        print(f"reading {path}")
        return function(read(path, needed), vdd)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
