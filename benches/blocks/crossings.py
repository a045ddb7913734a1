"""Block benches at the crossing corners"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "benches/blocks/blocks.toml"
CORNERS = ["ss_hot_1v62", "ff_hot_1v62", "ff_cold_1v98", "ss_cold_rc_low", "ff_hot_rc_high"]

# The shortest bench of each block, by run time at tt, and the edge path's boundary bench, whose row
# holds at the crossing corners too
BENCHES = {
    "ramp_currents": "sink and source",
    "ramp_vstart": "bias",
    "ramp_reset": "reset",
    "latch_offset": "latch",
    "boundary": "edge path",
}
PARALLEL = 2

# Limits held at every crossing corner: the budgets of the blocks, and the cases that failed there once
# (the reset switch gave 18 kOhm at ss_cold_rc_low). Each is (least, most); None is no bound.
LIMITS = {
    "ramp_currents": {"id_spread_pct": (None, 1.0), "ic_spread_pct": (None, 1.0), "ratio": (30.4, 33.6)},
    "ramp_vstart": {"vstart_ripple_mv": (None, 0.5), "zout_1meg_kohm": (None, 3.0)},
    "ramp_reset": {"ron_kohm": (None, 2.0), "reset_cycles": (None, 64.0)},
    "latch_offset": {"ends_right": (2.0, None)},
    "boundary": {"offset_ps": (-30.0, 30.0)},
}


def command(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]


def simulate(bench, corner, build):
    """One bench at one corner: (the figures as printed, or None, and what went wrong)."""
    out = build / "crossings" / bench / corner
    started = time.monotonic()
    done = subprocess.run(command(bench, corner, out), capture_output=True, text=True)
    log = out.parent / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    line = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", done.stdout)
    print(f"{bench} at {corner}: exit code {done.returncode} after {time.monotonic() - started:.0f} s")
    if done.returncode != 0 or line is None:
        return None, f"signoff sim ended with exit code {done.returncode}; see {log}"
    figures = dict(part.split("=", 1) for part in line[1].split(", ") if "=" in part)
    return figures, ""


def misses(bench, corner, figures, limits=LIMITS):
    """Each limit of the bench that its figures at the corner miss, or cannot show, as text."""
    found = []
    for name, (least, most) in limits.get(bench, {}).items():
        text = (figures or {}).get(name)
        try:
            value = float(text)
        except (TypeError, ValueError):
            found.append(f"{bench} at {corner}: {name} is {'missing' if text is None else repr(text)}, so its limit cannot be judged")
            continue
        if (least is not None and value < least) or (most is not None and value > most):
            found.append(f"{bench} at {corner}: {name} = {value:g}, outside {least} to {most}")
    return found


def corner_table(config):
    rows = ["| corner | process | supply (V) | temperature (C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        if corner["name"] in CORNERS:
            passives = corner.get("res", "typical")
            rows.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossing corners, as a table")
    parser.add_argument("table", help="Markdown file to write")
    arguments = parser.parse_args(argv)
    config = tomllib.loads(Path(CONFIG).read_text())
    if missing := [name for name in CORNERS if name not in {corner["name"] for corner in config["corner"]}]:
        print(f"Error: {CONFIG} has no corner {', '.join(missing)}")
        return 1
    build = Path(arguments.table).parent

    # Run two at a time
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(*job, build), jobs)))

    # Write the table
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    lines = ["# Block benches at the crossing corners", "",
             f"Made by `make crossings` on commit {commit or 'unknown'}" + (" with uncommitted changes" if changed else "")
             + f"; each run is `{' '.join(command('BENCH', 'CORNER', 'OUT'))}`. Figures are as the benches print them.", ""]
    lines += corner_table(config) + [""]
    failed = 0
    for bench, block in BENCHES.items():
        lines += [f"## {bench} ({block})", "", "| figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
        names = list(dict.fromkeys(name for corner in CORNERS for name in (results[bench, corner][0] or {})))
        for name in names:
            cells = [(results[bench, corner][0] or {}).get(name, "") for corner in CORNERS]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        for corner in CORNERS:
            if results[bench, corner][0] is None:
                failed += 1
                lines.append(f"\nNo figures at {corner}: {results[bench, corner][1]}")
        lines.append("")

    # Hold the limits
    lines += ["## Limits", "", "| bench | figure | least | most |", "|---|---|---|---|"]
    lines += [f"| {bench} | {name} | {least} | {most} |" for bench, names in LIMITS.items() for name, (least, most) in names.items()]
    missed = [line for bench, corner in jobs for line in misses(bench, corner, results[bench, corner][0])]
    lines += [""] + ([f"Missed: {line}" for line in missed] or ["Every limit is met at every crossing corner."]) + [""]
    Path(arguments.table).write_text("\n".join(lines))
    print(f"wrote {arguments.table}")
    for line in missed:
        print(f"Missed: {line}")
    if failed or missed:
        print(f"Error: {failed} of {len(jobs)} runs gave no figures, and {len(missed)} limits were missed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
