"""Flow bench: the control logic through the stock OpenROAD flow"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas.waves import MeasureError, report

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "dart_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text(errors="replace")


def only_number(text, pattern, what):
    """The one number that a line of the pattern holds."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} lines found, one expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {found[0]} is not a number")
    return value


def route_violations(drc_report, metrics):
    """Detailed-route violations, counted in the DRC report and held against the router's own count."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"route metrics unreadable: {error!r}")
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise MeasureError(f"route metrics: violation count {counted!r} is not a whole number")
    if counted != listed:
        raise MeasureError(f"route: the router counted {counted} violations, its report lists {listed}")
    return counted


def corner_figures(report, corner):
    """Worst setup and hold slack from one corner's timing report, in ns."""
    named = re.findall(r"^corner (\S+)$", report, flags=re.MULTILINE)
    if named != [corner]:
        raise MeasureError(f"timing report names corners {named}, not {corner}")
    return {
        "setup": only_number(report, rf"^worst slack max {NUMBER}$", f"{corner} setup slack"),
        "hold": only_number(report, rf"^worst slack min {NUMBER}$", f"{corner} hold slack"),
    }


def figures(work):
    """The bench's figures from the reports of one run of the flow in its work folder."""
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    values = {"route_violations": route_violations(read_text(reports / "5_route_drc.rpt"),
                                                   read_text(logs / "5_2_route.json"))}
    corners = {corner: corner_figures(read_text(reports / f"timing_{corner}.rpt"), corner) for corner in CORNERS}
    for corner, found in corners.items():
        print(f"{corner} corner: setup slack {found['setup']:+.4f} ns, hold slack {found['hold']:+.4f} ns")
    values["setup_slack_ns"] = min(found["setup"] for found in corners.values())
    values["hold_slack_ns"] = min(found["hold"] for found in corners.values())
    return values


def run(work):
    """Run the flow script into the work folder."""
    print(f"running {SCRIPT.relative_to(ROOT)} into {work}", flush=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise MeasureError(f"flow script failed with status {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed control logic: route violations and worst slack")
    parser.add_argument("--work", help="flow work folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--measure", action="store_true", help="read the reports of a run already in the folder")
    arguments = parser.parse_args(argv)
    if arguments.work:
        work = Path(arguments.work).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    def compute():
        if not arguments.measure:
            run(work)
        return figures(work)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
