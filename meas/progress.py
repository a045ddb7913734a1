"""Simulated time of a running bench"""

import argparse
import re
import struct
import sys
import time
from pathlib import Path

from meas.waves import MeasureError

RAW = "waves.raw"
HEADER_LIMIT = 1 << 20
DOUBLE = 8


def header_of(data):
    """Variables, points written at the end (0 while running) and the data offset of a binary raw file, or None if its header is incomplete."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"Values:\n" in data:
            raise MeasureError("the raw file is ASCII; the bench must write it binary")
        if len(data) >= HEADER_LIMIT:
            raise MeasureError(f"no end of the raw file's header in its first {HEADER_LIMIT} bytes")
        return None
    text = data[:marker].decode("ascii", errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE)
    flags = re.search(r"^Flags:\s*(.*)$", text, re.MULTILINE)
    if not variables or not points or not flags:
        raise MeasureError("the raw file's header lacks its flags, variable count or point count")
    if "complex" in flags[1] or int(variables[1]) < 1:
        raise MeasureError(f"the raw file holds {flags[1].strip()} data in {variables[1]} variables, not real values over time")
    return int(variables[1]), int(points[1]), marker + len(b"Binary:\n")


def last_time(path):
    """Time of the last whole point that ngspice has written to a binary raw file, whether it has finished, and the points so far.

    None before the file has its header and a first point."""
    path = Path(path)
    if not path.is_file():
        return None
    with path.open("rb") as file:
        head = file.read(HEADER_LIMIT)
        header = header_of(head)
        if header is None:
            return None
        variables, finished, offset = header
        size = path.stat().st_size
        width = variables * DOUBLE
        count = (size - offset) // width
        if count < 1:
            return None
        file.seek(offset + (count - 1) * width)
        stamp = file.read(DOUBLE)
    if len(stamp) < DOUBLE:
        return None
    return struct.unpack("=d", stamp)[0], finished > 0, count


def describe(simulated, end, seconds):
    """One progress line."""
    return f"  simulated {simulated * 1e6:.3f} of {end * 1e6:.3f} us ({100 * simulated / end:.0f}%) after {seconds:.0f} s"


def watch(folder, end, every=20.0, poll=1.0, started=None, clock=time.monotonic, wall=time.time, sleep=time.sleep):
    """Print the simulated time of the run in the folder every so many seconds, and once more when its raw file is complete.

    A raw file older than the start is an earlier run's, which the sign-off command has yet to clear."""
    path = Path(folder) / RAW
    started = wall() if started is None else started
    begun = clock()
    shown = begun
    while True:
        sleep(poll)
        state = None
        if path.is_file() and path.stat().st_mtime >= started - 1:
            state = last_time(path)
        if state is None:
            continue
        simulated, finished, count = state
        now = clock()
        if finished:
            print(f"  ngspice finished: {simulated * 1e6:.3f} us simulated in {count} time points, "
                  f"{now - begun:.0f} s", flush=True)
            return
        if now - shown >= every:
            print(describe(simulated, end, now - begun), flush=True)
            shown = now


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the simulated time of a bench while ngspice runs it")
    parser.add_argument("folder", help="the bench's run folder, where ngspice writes waves.raw")
    parser.add_argument("--end-ns", type=float, required=True, help="the bench's stop time in ns")
    parser.add_argument("--every", type=float, default=20.0, help="seconds between lines")
    arguments = parser.parse_args(argv)
    try:
        watch(arguments.folder, arguments.end_ns * 1e-9, arguments.every)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    except KeyboardInterrupt:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
