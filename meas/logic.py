"""Logic bench: the control logic around the real-number model, in Icarus"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from meas.waves import MeasureError, report, run_folder

ROOT = Path(__file__).resolve().parent.parent
TOP = "dart_logic_bench"
SOURCES = ["benches/logic/dart_logic_bench.sv", "rtl/dart_ctrl.sv", "model/dart_gate.sv", "model/dart_model.sv"]
PARAMETERS = "model/nominal.params"
COUNTS = ("failures", "unknown_outputs")
FINISHED = re.compile(rf"^{TOP}: \d+ conversions checked$", re.M)


def compile_bench(folder, root=ROOT):
    """Compile the bench from the sources of this copy of the project into the run folder."""
    target = folder / f"{TOP}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(target), *(str(root / name) for name in SOURCES)]
    print(f"logic: compiling {', '.join(SOURCES)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  iverilog: {line}", flush=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed with exit code {done.returncode}")
    return target


def run_bench(program, folder, root=ROOT, plusargs=()):
    """Run the bench, echoing its progress; returns its output and exit code."""
    command = ["vvp", "-n", str(program), f"+model_parameters={root / PARAMETERS}", *plusargs]
    print(f"logic: running {program.name} with {PARAMETERS}", flush=True)
    start = time.monotonic()
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        # A bench that hangs is stopped by its own watchdog in simulated time
        for line in process.stdout:
            lines.append(line)
            # The counts are printed once, by main, after they are checked
            if not re.match(rf"({'|'.join(COUNTS)}) = ", line):
                print(f"  {line}", end="", flush=True)
        process.wait()
    text = "".join(lines)
    (folder / "bench.log").write_text(text)
    elapsed = time.monotonic() - start
    print(f"logic: bench ended with exit code {process.returncode} after {elapsed:.1f} s", flush=True)
    return text, process.returncode


def counts(text, returncode):
    """The bench's two counts, from its output; anything short of a finished run is an error."""
    values = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"the bench printed {len(found)} '{name} = N' lines, not one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise MeasureError(f"the bench's {name} is not a count: {found[0]!r}")
        values[name] = int(found[0])
    if not FINISHED.search(text):
        raise MeasureError("the bench did not finish its cases")
    clean = all(value == 0 for value in values.values())
    if returncode not in (0, 1) or (returncode == 0) != clean:
        raise MeasureError(f"the bench's exit code {returncode} does not match its counts {values}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the Dart-Stretch control logic")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def compute():
        folder = Path(arguments.folder) if arguments.folder else run_folder()
        folder.mkdir(parents=True, exist_ok=True)
        folder = folder.resolve()
        program = compile_bench(folder)
        return counts(*run_bench(program, folder))

    return report(compute, form="d")


if __name__ == "__main__":
    sys.exit(main())
