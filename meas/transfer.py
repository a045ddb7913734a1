"""Transfer curve of a code bench run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import conversion  # noqa: E402
from meas.waves import PERIOD, MeasureError, read  # noqa: E402

MARKERS = "osd^v"


def conversions(run, vdd):
    """The conversions of a code bench run folder."""
    return conversion.find(read(Path(run) / "waves.txt", conversion.NEEDED), vdd)


def print_table(found):
    print(f"{'interval (ps)':>14} {'32 dt/T':>9} {'code':>5}  flags")
    for one in found:
        print(f"{one.interval * 1e12:14.1f} {one.ideal:9.2f} {one.code:5d}  {' '.join(one.flags()) or '-'}")


def plot(curves, path, size=(5, 3.5)):
    """Codes against the interval, one set of markers for each (label, conversions), over round(32 dt/T)."""
    line = np.linspace(PERIOD / 2, 1.5 * PERIOD, 400)
    figure, axes = plt.subplots(figsize=size, dpi=100)
    axes.plot(line * 1e9, np.round(32 * line / PERIOD), color="0.6", label="round(32 dt/T)")
    for number, (label, found) in enumerate(curves):
        interval = np.array([one.interval for one in found])
        code = np.array([one.code for one in found])
        axes.plot(interval * 1e9, code, MARKERS[number % len(MARKERS)], fillstyle="none", label=label)
    axes.set_xlabel("interval dt (ns)")
    axes.set_ylabel("code")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of the codes of a code bench run")
    parser.add_argument("run", help="run folder holding waves.txt")
    parser.add_argument("plot", help="PNG file to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="transistor circuit, tt")
    arguments = parser.parse_args(argv)
    try:
        found = conversions(arguments.run, arguments.vdd)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print_table(found)
    plot([(arguments.label, found)], arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
