"""Codes across E0's boundary: the boundary bench's sweep of the analog macro, then the whole circuit"""

import sys
from pathlib import Path

from meas import conversion, figures, post, runs
from meas.waves import MeasureError, read, supply_volts

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "benches" / "boundary.sp"
CODES = ROOT / "benches" / "boundary_codes.sp"
STEP = 4e-12
MOST = 8


def simulate(folder):
    """The analog macro's sweep first, since it places the whole circuit's captures."""
    header, netlist = runs.environment("SIGNOFF_HEADER"), runs.environment("SIGNOFF_NETLIST")
    vdd = supply_volts()
    deck = runs.write_deck(SWEEP, ROOT, folder / "sweep", header, netlist, {}, "Dart-Stretch boundary bench, sweep")
    runs.run_together([deck])
    decisions = figures.boundary_decisions(read(folder / "sweep" / "waves.txt", post.BOUNDARY_NEEDED), vdd)
    first, count = figures.sweep_span(decisions, STEP)
    if count > MOST:
        raise MeasureError(f"the span where the decisions change needs {count} captures in 4 ps steps, more "
                           f"than the {MOST} that the codes deck holds")
    print(f"converting {count} captures from {first * 1e12:+.1f} ps in {STEP * 1e12:.0f} ps steps")
    parameters = {"count": str(count), "first": f"{first:.6g}"}
    deck = runs.write_deck(CODES, ROOT, folder / "codes", header, netlist, parameters,
                           "Dart-Stretch boundary bench, codes")
    runs.run_together([deck])


def measure(folder, vdd):
    path = folder / "codes" / "waves.txt"
    print(f"reading {path}")
    decided = conversion.find_decided(read(path, conversion.DECIDED_NEEDED), vdd)
    for one in decided:
        print(one.describe())
    found = figures.boundary_codes(decided)
    print(f"worst raw code error against the edge that STOP names {found['error_lsb']:.2f} LSB, "
          f"{found['flagged']} of {found['captures']} captures flagged")
    return found


def main(argv=None):
    return runs.command_main("Codes of Dart-Stretch across E0's boundary", simulate, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
