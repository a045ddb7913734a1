"""Ripple bench: one sequence with and without the supply ripple"""

import sys
from pathlib import Path

from meas import post, runs
from meas.waves import read

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ripple.sp"

# Two processes, because Icarus runs one simulation a process: a second tran, or a reset and run,
# in the same ngspice finds the logic dead ("This VVP simulation has already run") and converts nothing.
RUNS = {"rippled": "50m", "quiet": "0"}


def simulate(folder, deck=DECK):
    """Write and run the two decks in subfolders of the run folder."""
    header, netlist = runs.environment("SIGNOFF_HEADER"), runs.environment("SIGNOFF_NETLIST")
    decks = []
    for name, height in RUNS.items():
        title = f"Dart-Stretch ripple bench, {name} run"
        decks.append(runs.write_deck(deck, ROOT, folder / name, header, netlist, {"ripple_pp": height}, title))
    runs.run_together(decks)


def measure(folder, vdd):
    """The ripple shift from the two runs' waveforms; each conversion's phase and shift go to shifts.csv in the folder."""
    loaded = []
    for name in RUNS:
        path = folder / name / "waves.txt"
        print(f"reading {path}")
        loaded.append(read(path, post.RIPPLE_NEEDED))
    return post.ripple(*loaded, vdd, table=folder / post.RIPPLE_TABLE)


def main(argv=None):
    return runs.command_main("Ripple shift of Dart-Stretch against a ripple-free run", simulate, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
