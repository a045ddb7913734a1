"""Datasheet plots from a sign-off run"""

import argparse
import csv
import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import linearity, post, transfer  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

SIZE = (6, 4)
VERDICTS = ("PASS", "OPEN", "FAIL")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
STYLES = ["o-", "s--", "d:"]
PLOTS = ["transfer.png", "linearity.png", "ripple.png", "stretch.png"]


def read_report(run, name):
    """The verdict of a whole sign-off run of the named configuration, from its report.json."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such report; run signoff run signoff/{name}.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise MeasureError(f"{path}: not a report of configuration {name}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS or report.get("not_run"):
        raise MeasureError(f"{path}: verdict {verdict} with {report.get('not_run') or 'nothing'} not run, not a whole run")
    if "spec" not in report.get("checks", {}):
        raise MeasureError(f"{path}: the run has no spec check")
    return verdict


def read_values(path):
    """{(row, where): value} of a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    with path.open(newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(row[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: the value {row[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: the value is not finite")
        values[(row[0], row[1])] = value
    return values


def read_limits(path):
    """Corners {name: vdd} and rows {name: row} of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not TOML ({error})") from None
    try:
        corners = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}
        rows = {row["name"]: row for row in limits.get("spec", [])}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: a corner without a name and supply, or a row without a name") from None
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners, rows


def bound(rows, name, key):
    """A limit of a row."""
    if name not in rows or key not in rows[name]:
        raise MeasureError(f"the limits file has no {key} for the row {name}")
    return rows[name][key]


def stretch_values(values, corners, samples):
    """The stretch factor at each corner, and over the mismatch samples in the order of their numbers."""
    at_corners = {}
    for corner in corners:
        if ("stretch", corner) not in values:
            raise MeasureError(f"values.csv has no stretch factor at {corner}")
        at_corners[corner] = values[("stretch", corner)]
    drawn = sorted((int(match[2]), value) for (row, where), value in values.items()
                   if row == "stretch_mismatch" and (match := SAMPLE.match(where)))
    if len(drawn) != samples or len({number for number, _ in drawn}) != samples:
        raise MeasureError(f"values.csv has {len(drawn)} mismatch samples of the stretch factor, not {samples}")
    return at_corners, [value for _, value in drawn]


def read_ripple_table(path):
    """Phases in eighths and shifts in ps, sorted by phase, of a ripple run's shifts.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such ripple table")
    lines = path.read_text().split("\n")
    if lines[0] != post.RIPPLE_TABLE_HEADER:
        raise MeasureError(f"{path}: the first line is not {post.RIPPLE_TABLE_HEADER}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        fields = line.split(",")
        try:
            _, phase, shift = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}, line {number}: {line!r} is not a conversion, a phase and a shift") from None
        if len(fields) != 3 or not (math.isfinite(phase) and math.isfinite(shift)):
            raise MeasureError(f"{path}, line {number}: {line!r} is not a conversion, a phase and a shift")
        table.append((phase, shift))
    if len(table) != post.RIPPLE_PHASES:
        raise MeasureError(f"{path}: {len(table)} conversions, not {post.RIPPLE_PHASES}")
    table.sort()
    return np.array([phase for phase, _ in table]), np.array([shift for _, shift in table])


def limit_lines(axes, levels, style, label):
    for number, level in enumerate(levels):
        axes.axhline(level, color="0.5", linestyle=style, linewidth=1, label=label if number == 0 else None)


def save(figure, path, legend=None):
    """Write the figure, with the legend of those axes across its top."""
    if legend is None:
        figure.tight_layout()
    else:
        handles, labels = legend.get_legend_handles_labels()
        figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize="small", frameon=False)
        figure.tight_layout(rect=(0, 0, 1, 0.94))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_linearity(curves, path, dnl_limit):
    """DNL and INL against code, one line for each (label, Linearity)."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=100)
    for number, (label, found) in enumerate(curves):
        style = STYLES[number % len(STYLES)]
        upper.plot(found.codes, found.dnl, style, markersize=3, linewidth=1, label=label)
        lower.plot(found.codes, found.inl, style, markersize=3, linewidth=1, label=label)
    limit_lines(upper, [-dnl_limit, dnl_limit], "--", f"|DNL| {dnl_limit} LSB")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, path, legend=upper)


def plot_ripple(curves, path, limit, goal):
    """Ripple shift against the ripple's phase, one line for each (label, phases, shifts)."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for number, (label, phases, shifts) in enumerate(curves):
        axes.plot(phases, shifts, STYLES[number % len(STYLES)], markersize=4, linewidth=1, label=label)
    limit_lines(axes, [-limit, limit], "--", f"limit {limit:g} ps")
    limit_lines(axes, [-goal, goal], ":", f"goal {goal:g} ps")
    axes.set_xlabel("capture after a falling ripple edge (eighths of 50 ns)")
    axes.set_ylabel("ripple shift (ps)")
    axes.set_xlim(-0.25, 8)
    axes.grid(True, alpha=0.3)
    save(figure, path, legend=axes)


def plot_stretch(at_corners, samples, path, low, high, corner):
    """Stretch factor at each corner, and over the mismatch samples."""
    figure, (left, right) = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=100, gridspec_kw={"width_ratios": [1, 2]})
    left.plot(range(len(at_corners)), list(at_corners.values()), "o")
    left.set_xticks(range(len(at_corners)), list(at_corners))
    left.set_xlim(-0.5, len(at_corners) - 0.5)
    left.set_title("corners", fontsize="medium")
    right.plot(range(1, len(samples) + 1), samples, "s", fillstyle="none")
    right.set_xlabel("mismatch sample")
    right.set_title(f"{len(samples)} mismatch samples at {corner}", fontsize="medium")
    left.set_ylabel("stretch factor")
    for axes in (left, right):
        limit_lines(axes, [low, high], "--", "limits")
        axes.axhline(32, color="0.7", linewidth=1)
        axes.grid(True, alpha=0.3)
    right.legend(fontsize="small")
    save(figure, path)


def make(run, limits_path, out, name="dart"):
    """Every plot of the datasheet from the run folder, moved into the output folder once all are made."""
    run, out = Path(run), Path(out)
    staging = out.with_name(out.name + ".new")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        names = plot_all(run, limits_path, staging, name)
        out.mkdir(parents=True, exist_ok=True)
        for plot in names:
            (staging / plot).replace(out / plot)
        print(f"moved {', '.join(names)} into {out}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def plot_all(run, limits_path, out, name):
    """The plots' file names; the first input missing stops it."""
    verdict = read_report(run, name)
    print(f"run {run}: SIGNOFF {verdict}")
    corners, rows = read_limits(limits_path)
    values = read_values(run / "spec" / "values.csv")

    # Transfer curve
    curves = []
    for corner, vdd in corners.items():
        folder = run / "spec" / "code" / corner
        print(f"transfer curve: {folder}")
        curves.append((corner, transfer.conversions(folder, vdd)))
    transfer.plot(curves, out / "transfer.png", SIZE)

    # DNL and INL of the model
    curves = []
    for corner in corners:
        path = run / "spec" / "model" / corner / "codes.csv"
        print(f"linearity: {path}")
        found = linearity.from_file(path)
        print(f"  codes {found.codes[0]} to {found.codes[-1]}: largest DNL {found.worst_dnl:+.3f} LSB, INL {found.worst_inl:+.3f} LSB")
        curves.append((corner, found))
    plot_linearity(curves, out / "linearity.png", bound(rows, "dnl", "max"))

    # Ripple shift against phase
    curves = []
    for corner in corners:
        path = run / "spec" / "ripple" / corner / post.RIPPLE_TABLE
        print(f"ripple shift: {path}")
        curves.append((corner, *read_ripple_table(path)))
    plot_ripple(curves, out / "ripple.png", bound(rows, "ripple_shift", "max"), bound(rows, "ripple_shift_goal", "max"))

    # Stretch factor over corners and mismatch
    corner = bound(rows, "stretch_mismatch", "corners")[0] if "corners" in rows.get("stretch_mismatch", {}) else "tt"
    at_corners, samples = stretch_values(values, corners, bound(rows, "stretch_mismatch", "samples"))
    print(f"stretch factor: {', '.join(f'{where} {value:.3f}' for where, value in at_corners.items())}; "
          f"{len(samples)} samples {min(samples):.3f} to {max(samples):.3f}")
    plot_stretch(at_corners, samples, out / "stretch.png", bound(rows, "stretch", "min"), bound(rows, "stretch", "max"), corner)
    return PLOTS


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the last sign-off run of signoff/dart.toml")
    parser.add_argument("--run", default="build/signoff/dart", help="the run's output folder")
    parser.add_argument("--limits", default="signoff/dart.limits.toml")
    parser.add_argument("--out", default="docs/plots")
    arguments = parser.parse_args(argv)
    try:
        make(arguments.run, arguments.limits, arguments.out)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
