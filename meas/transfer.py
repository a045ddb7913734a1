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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of the codes of a code bench run")
    parser.add_argument("run", help="run folder holding waves.txt")
    parser.add_argument("plot", help="PNG file to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    try:
        found = conversion.find(read(Path(arguments.run) / "waves.txt", conversion.NEEDED), arguments.vdd)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1

    # Print the table
    print(f"{'interval (ps)':>14} {'32 dt/T':>9} {'code':>5}  flags")
    for one in found:
        print(f"{one.interval * 1e12:14.1f} {one.ideal:9.2f} {one.code:5d}  {' '.join(one.flags()) or '-'}")

    # Plot the transfer curve
    interval = np.array([one.interval for one in found])
    code = np.array([one.code for one in found])
    line = np.linspace(PERIOD / 2, 1.5 * PERIOD, 200)
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot(line * 1e9, np.round(32 * line / PERIOD), color="0.6", label="round(32 dt/T)")
    axes.plot(interval * 1e9, code, "o", label="transistor circuit, tt")
    axes.set_xlabel("interval dt (ns)")
    axes.set_ylabel("code")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.plot)
    print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
