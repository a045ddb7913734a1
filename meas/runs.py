"""ngspice runs of a command bench"""

import argparse
import os
import re
import subprocess
import time
from pathlib import Path

from meas.waves import MeasureError, report, run_folder, supply_volts

# Kit devices come with the header's model files, not with the netlist of cells
KIT_DEVICE = "sky130_fd_pr__"
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
COSIM_FILE = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')

# Lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"This VVP simulation has already run|mismatched XSPICE/co-simulator|no such command|"
                     r"Unable to open input file|^Undefined parameter|^Too (few|many) parameters for subcircuit|"
                     r"[Uu]nknown subckt|could not find a valid modelname", re.MULTILINE)


def environment(name):
    """A path that the sign-off command gives a command bench in the environment."""
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    return Path(text)


def expand(path, root, folder, top=True):
    """Lines of a deck with the project's includes read in, less its title and .end.

    ngspice lowers the case of a sim_args path, so each d_cosim file is linked into the run folder
    under a lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    lines = path.read_text().split("\n")
    if top:
        lines = lines[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        include = INCLUDE.match(line)
        if include:
            kept += expand(path.parent / include[1], root, folder, top=False)
            continue

        def link(match):
            target = Path(root) / match[2]
            place = Path(folder) / target.name.lower()
            if place.is_symlink() or place.exists():
                place.unlink()
            place.symlink_to(target.resolve())
            return f"{match[1]}./{place.name}{match[3]}"

        line = COSIM_FILE.sub(link, line)
        kept.append(line.replace("$ROOT", str(root)))
    return kept


def subcircuits_used(lines):
    """Names of the subcircuits that instance lines call, less those the lines define."""
    defined, called, control = set(), set(), False
    for line in "\n".join(lines).replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        control = words[0].lower() == ".control" or control and words[0].lower() != ".endc"
        if control:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            ports = [word for word in words[1:] if "=" not in word]
            if ports:
                called.add(ports[-1].lower())
    return called - defined


def without_cells(lines, names):
    """The lines less the definitions of the named subcircuits, as the sign-off command drops a deck's own copies."""
    kept, dropping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = True
        if not dropping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            dropping = False
    return kept


def write_deck(deck, root, folder, header, netlist, parameters, title):
    """A deck in its own run folder on the sign-off header and netlist, with parameters set ahead of its body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = expand(deck, root, folder)

    # Take every cell that the netlist holds from it, and check that it holds the rest
    have = {words[1].lower() for words in (line.split() for line in Path(netlist).read_text().split("\n"))
            if len(words) > 1 and words[0].lower() == ".subckt"}
    body = without_cells(body, have)
    if missing := sorted(name for name in subcircuits_used(body) - have if not name.startswith(KIT_DEVICE)):
        raise MeasureError(f"the bench's cell list lacks {', '.join(missing)}, which {deck} instantiates")

    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += body + [".end", ""]
    path = folder / "run.sp"
    path.write_text("\n".join(lines))
    return path


def run_together(decks):
    """Run each deck in its own folder with ngspice -b, all at once, one thread each, and wait for all."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    running = []
    for deck in decks:
        deck = Path(deck)
        log = (deck.parent / "run.log").open("w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        running.append((deck, process, log))
        print(f"started ngspice in {deck.parent.name}/")
    failures = []
    for deck, process, log in running:
        code = process.wait()
        log.close()
        text = (deck.parent / "run.log").read_text(errors="replace")
        print(f"ngspice in {deck.parent.name}/ ended with exit code {code} after {time.monotonic() - started:.0f} s")
        found = FAILURE.search(text)
        if code != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {code}"
            failures.append(f"{deck.parent.name}: {reason}")
    if failures:
        raise MeasureError("a simulation failed: " + "; ".join(failures))


def command_main(description, simulate, measure, argv=None):
    """A command bench that simulates in its run folder and measures there, at the corner's supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--measure", action="store_true", help="measure the runs already in the folder")
    arguments = parser.parse_args(argv)

    def compute():
        folder = Path(arguments.folder) if arguments.folder else run_folder()
        vdd = arguments.vdd if arguments.vdd is not None else supply_volts()
        if not arguments.measure:
            simulate(folder)
        return measure(folder, vdd)

    return report(compute)
