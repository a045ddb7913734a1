"""Model bench: block simulations, the model's parameters, and the model against the transistors"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import conversion, figures, linearity, runs
from meas.waves import PERIOD, MeasureError, crossings, first_after, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "currents": ROOT / "benches" / "model" / "currents.sp",
    "ramp": ROOT / "benches" / "model" / "ramp.sp",
    "latch_ramp": ROOT / "benches" / "blocks" / "latch_ramp.sp",
    "latch": ROOT / "benches" / "model" / "latch.sp",
    "latch_noise": ROOT / "benches" / "blocks" / "latch_noise.sp",
    "circuit": ROOT / "benches" / "stretch.sp",
}
SOURCES = ["benches/model/dart_model_bench.sv", "model/dart_model.sv", "model/dart_gate.sv", "rtl/dart_ctrl.sv"]
NAMES = ["vstart", "sink_current", "sink_slope", "source_current", "source_slope",
         "discharge_capacitance", "recharge_capacitance",
         "comparator_offset", "comparator_delay", "comparator_noise",
         "discharge_start_delay", "discharge_stop_delay", "recharge_start_delay",
         "history_shift", "reference_current", "discharge_capacitance_slope", "recharge_capacitance_slope"]
REFERENCE_CURRENT = 10e-6   # the benches' IREF
HISTOGRAM_INTERVALS = 2000
RAMP_CONVERSIONS = {"a": (40, 1.0), "b": (84, 1.4), "c": (140, 1.0)}   # E0 in periods, interval in periods
SWING = 0.6                 # the lines are fitted from VSTART down by this much, at most to 0.35 V
LOWEST = 0.35
# The whole circuit's run (benches/stretch.sp) takes steps of up to 200 ps where RAMP stands still, so a
# 0.8 ns window may hold only 4 of its points: the switch delays read RAMP on an even 10 ps grid, linear
# between the simulator's points
GRID = 10e-12
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
CONVERSION = re.compile(r"^conversion interval_ns=(\S+) code=(\d+) ovf=([01]) unf=([01]) miss=([01]) "
                        r"e0_ns=(\S+) crossing_ns=(\S+)$", re.M)


# Printed figures of a block deck
def printed(text, names, source="run.log"):
    """The values that a deck printed as 'name = number', for the names asked."""
    found = {}
    for name, value in PRINTED.findall(text):
        found[name.split(".")[-1].lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{source} prints no '{name} = number'")
        value = float(found[name])
        if not np.isfinite(value):
            raise MeasureError(f"{source}: {name} is {found[name]}")
        values[name] = value
    return values


# Current lines
def current_line(level, current, vstart):
    """Current at VSTART and its slope in A/V, fitted over the swing below VSTART, with the worst residual."""
    low = max(LOWEST, vstart - SWING)
    inside = (level >= low) & (level <= vstart + 1e-6)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than 5 points of the current sweep lie between {low:.2f} and {vstart:.2f} V")
    slope, at_vstart = np.polyfit(level[inside] - vstart, current[inside], 1)
    if at_vstart <= 0:
        raise MeasureError(f"the fitted current at VSTART is {at_vstart:.3g} A")
    residual = np.max(np.abs(current[inside] - (at_vstart + slope * (level[inside] - vstart)))) / at_vstart
    return float(at_vstart), float(slope), float(residual)


def line_current(line, level, vstart):
    at_vstart, slope = line
    return at_vstart + slope * (np.asarray(level) - vstart)


def window(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than 5 samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return time[inside], value[inside]


def capacitance(time, ramp, line, vstart, start, end):
    """Charge that the fitted current moves over the window, over RAMP's change across it."""
    t, v = window(time, ramp, start, end)
    charge = np.trapezoid(line_current(line, v, vstart), t)
    change = abs(v[-1] - v[0])
    if change < 1e-3:
        raise MeasureError(f"RAMP moved only {change * 1e3:.3f} mV between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(charge / change)


def capacitance_window(waves, line, vstart, start, end, span=False):
    """RAMP's mean level over a window and its capacitance there; with span, the levels at both ends."""
    t, v = window(waves["time"], waves["ramp"], start, end)
    value = capacitance(t, v, line, vstart, start, end)
    ends = (min(v[0], v[-1]), max(v[0], v[-1]))
    return (ends if span else float((v[0] + v[-1]) / 2)), value


def capacitance_between_levels(waves, line, vstart, start, end, low, high):
    """Capacitance of a rising stretch of RAMP between two levels, found between start and end."""
    time, ramp = waves["time"], waves["ramp"]
    begin = first_after(crossings(time, ramp, low, "rise"), start, end)
    finish = first_after(crossings(time, ramp, high, "rise"), start, end)
    if begin is None or finish is None or finish <= begin:
        raise MeasureError(f"RAMP does not rise from {low:.3f} to {high:.3f} V between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    inside = (time > begin) & (time < finish)
    t = np.concatenate(([begin], time[inside], [finish]))
    v = np.concatenate(([low], ramp[inside], [high]))
    return capacitance(t, v, line, vstart, begin, finish)


# Delays of the whole circuit
def fitted_line(time, value, start, end):
    t, v = window(time, value, start, end)
    slope, intercept = np.polyfit(t - start, v, 1)
    return float(slope), float(intercept - slope * start)


def level_between(time, value, start, end):
    return float(np.mean(window(time, value, start, end)[1]))


def even_grid(time, value, step=GRID):
    """A waveform on an even time grid, linear between the simulator's points."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def meets(line, level):
    slope, intercept = line
    if slope == 0:
        raise MeasureError("a ramp line is flat")
    return (level - intercept) / slope


def switch_delays(waves, one):
    """Start and stop of the discharge and start of the recharge, where the fitted lines of RAMP meet its
    idle level and its level between the two phases: the discharge from its capture edge and E0, the
    recharge from the falling edge after E0."""
    time, ramp = even_grid(waves["time"], waves["ramp"])
    idle = level_between(time, ramp, one.capture - 1.0e-9, one.capture)
    bottom = level_between(time, ramp, one.e0 + 2.2e-9, one.e0 + PERIOD / 2 - 0.1e-9)
    discharge = fitted_line(time, ramp, one.e0 - 0.1e-9 - PERIOD, one.e0 - 0.1e-9)
    recharge_from = one.e0 + PERIOD / 2
    recharge = fitted_line(time, ramp, recharge_from + 5e-9, one.crossing() - 5e-9)
    if discharge[0] >= 0 or recharge[0] <= 0:
        raise MeasureError(f"conversion {one.index}: RAMP does not fall in the discharge and rise in the recharge")
    return (meets(discharge, idle) - one.capture, meets(discharge, bottom) - one.e0,
            meets(recharge, bottom) - recharge_from)


# Block ramp
def ramp_times():
    """Edge times of the block ramp's conversions, in s: capture, E0 and the end of the recharge."""
    times = {}
    for name, (edge, periods) in RAMP_CONVERSIONS.items():
        times[f"tc{name}"] = (edge - periods) * PERIOD
        times[f"te{name}"] = edge * PERIOD
        times[f"toff{name}"] = (edge + np.floor(32 * periods) + 2.5) * PERIOD
    times["tend"] = times["toffc"] + 8 * PERIOD
    return times


def ramp_crossing(waves, e0):
    above = waves["ramp"] - waves["vstart"]
    found = first_after(crossings(waves["time"], above, 0.0, "rise"), e0 + PERIOD)
    if found is None:
        raise MeasureError(f"the block ramp never crosses back over VSTART after the E0 at {e0 * 1e9:.3f} ns")
    return found


# Parameters
def fit(folder, vdd):
    """Model parameters from the block decks and the whole circuit run in the folder."""
    folder = Path(folder)
    log = {name: (folder / name / "run.log") for name in DECKS}
    for name, path in log.items():
        if not path.is_file():
            raise MeasureError(f"{path}: no such log")
    text = {name: path.read_text(errors="replace") for name, path in log.items()}

    # Currents against RAMP
    vstart = printed(text["currents"], ["vstart"], log["currents"])["vstart"]
    sink = read(folder / "currents" / "sink.txt", ["ramp", "id"], scale="v-sweep")
    source = read(folder / "currents" / "source.txt", ["ramp", "ic"], scale="v-sweep")
    sink_current, sink_slope, sink_residual = current_line(sink["ramp"], sink["id"], vstart)
    source_current, source_slope, source_residual = current_line(source["ramp"], source["ic"], vstart)
    print(f"discharge current {sink_current * 1e6:.3f} uA at VSTART {vstart:.4f} V, {sink_slope * 1e6:+.3f} uA/V, "
          f"worst residual {sink_residual * 100:.3f}%")
    print(f"recharge current {source_current * 1e6:.4f} uA, {source_slope * 1e6:+.4f} uA/V, "
          f"worst residual {source_residual * 100:.3f}%")

    # Capacitances of the two phases, from the block ramp's longer conversion
    # RAMP's capacitance moves with its level (the comparator's input), so the recharge's is fitted as a
    # line over whole-period windows, where the comparator's kicks at the clock edges cancel. The discharge
    # is a period long: its capacitance is the recharge's line less the difference between the two phases
    # over the levels that the discharge's window swept.
    times = ramp_times()
    ramp = read(folder / "ramp" / "ramp.txt", ["ramp", "vstart"])
    capture_b, e0_b = times["tcb"], times["teb"]
    cross_b = ramp_crossing(ramp, e0_b)
    source_line, sink_line = (source_current, source_slope), (sink_current, sink_slope)
    windows = np.arange(e0_b + 5e-9, cross_b - 5e-9 - 5 * PERIOD, 5 * PERIOD)
    if len(windows) < 4:
        raise MeasureError("the block ramp's recharge is too short for a capacitance line")
    swept = [capacitance_window(ramp, source_line, vstart, start, start + 5 * PERIOD) for start in windows]
    levels, values = np.array([level for level, _ in swept]), np.array([value for _, value in swept])
    recharge_slope, recharge_at_vstart = np.polyfit(levels - vstart, values, 1)
    low, discharge_value = capacitance_window(ramp, sink_line, vstart, e0_b - 0.2e-9 - PERIOD, e0_b - 0.2e-9,
                                              span=True)
    recharge_value = capacitance_between_levels(ramp, source_line, vstart, e0_b + PERIOD, cross_b, *low)
    difference = recharge_value - discharge_value
    discharge_at_vstart, discharge_slope = recharge_at_vstart - difference, recharge_slope
    block_vstart = level_between(ramp["time"], ramp["vstart"], capture_b - 1e-9, capture_b)
    print(f"capacitance on RAMP at VSTART: {recharge_at_vstart * 1e15:.2f} fF, {recharge_slope * 1e15:+.2f} fF/V, in the "
          f"recharge; {difference * 1e15:+.2f} fF less in the discharge (from {low[0]:.3f} to {low[1]:.3f} V: "
          f"{discharge_value * 1e15:.2f} fF against {recharge_value * 1e15:.2f} fF); VSTART {block_vstart:.4f} V in the block ramp")

    # History: the first conversion from the idle operating point against the same one back to back
    ratio = (sink_current / discharge_at_vstart) / (source_current / recharge_at_vstart)
    later = (ramp_crossing(ramp, times["tea"]) - times["tea"]) - (ramp_crossing(ramp, times["tec"]) - times["tec"])
    history_shift = later / ratio
    print(f"first conversion from idle against one back to back: {later * 1e12:+.2f} ps at the crossing, "
          f"{history_shift * 1e12:+.2f} ps at the input (slope ratio {ratio:.3f})")

    # Comparator
    offset = printed(text["latch_ramp"], ["offset_ramp_mv"], log["latch_ramp"])["offset_ramp_mv"] * 1e-3
    delays = printed(text["latch"], ["delay_rise_ns", "delay_fall_ns"], log["latch"])
    if min(delays.values()) <= 0:
        raise MeasureError(f"{log['latch']}: a comparator delay was not found")
    delay = max(delays.values()) * 1e-9
    noise = printed(text["latch_noise"], ["noise_rms_mv"], log["latch_noise"])["noise_rms_mv"] * 1e-3
    print(f"comparator: threshold {offset * 1e3:+.3f} mV against a rising ramp, delay {delay * 1e9:.3f} ns at 50 mV, "
          f"noise {noise * 1e3:.3f} mV rms (a .noise estimate)")

    # Switch delays of the whole circuit, from its longer conversion, whose discharge runs straight for
    # more than a period
    circuit = circuit_conversions(folder, vdd)
    longer = max(circuit, key=lambda one: one.interval)
    start, stop, recharge = switch_delays(read(folder / "circuit" / "waves.txt", ["ramp"]), longer)
    print(f"conversion {longer.index} of the whole circuit: discharge starts {start * 1e12:.1f} ps after CAPTURE and "
          f"stops {stop * 1e12:.1f} ps after E0; recharge starts {recharge * 1e12:.1f} ps after the falling edge")
    if min(start, stop) < 0:
        raise MeasureError("the discharge of the whole circuit starts before its capture edge or stops before E0")

    return {
        "vstart": vstart, "sink_current": sink_current, "sink_slope": sink_slope,
        "source_current": source_current, "source_slope": source_slope,
        "discharge_capacitance": discharge_at_vstart, "recharge_capacitance": recharge_at_vstart,
        "discharge_capacitance_slope": discharge_slope, "recharge_capacitance_slope": recharge_slope,
        "comparator_offset": offset, "comparator_delay": delay, "comparator_noise": noise,
        "discharge_start_delay": start, "discharge_stop_delay": stop, "recharge_start_delay": recharge,
        "history_shift": history_shift, "reference_current": REFERENCE_CURRENT,
    }


def circuit_conversions(folder, vdd):
    waves = read(Path(folder) / "circuit" / "waves.txt", conversion.NEEDED + ["ramp", "vstart"])
    found = conversion.find(waves, vdd)
    if len(found) != 2:
        raise MeasureError(f"the whole circuit's stretch run has {len(found)} conversions, not 2")
    for one in found:
        print("transistors: " + one.describe())
        one.crossing()
    return found


def write_parameters(path, parameters):
    lines = ["# Dart-Stretch model parameters, fitted by the model bench (meas/model.py); SI units"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a file as the model reads them: every name once, each a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.strip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in NAMES or match[1] in values:
            raise MeasureError(f"{path} line {number} is not a new parameter 'name = number': {line}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {match[2]} is not a number") from None
    if missing := [name for name in NAMES if name not in values]:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return values


# The model in Icarus
def build(folder):
    """Compile the model and its bench into the folder, from the project's sources."""
    target = Path(folder).resolve() / "dart_model_bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "dart_model_bench", "-o", str(target)]
    command += [str(ROOT / source) for source in SOURCES]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not target.is_file():
        raise MeasureError("iverilog failed on the model: " + (run.stdout + run.stderr).strip())
    return target


def convert(program, parameters, intervals, folder, name, vdd):
    """Run the model on the intervals (s); one record a conversion."""
    folder = Path(folder).resolve()
    listed = folder / f"{name}_intervals.txt"
    listed.write_text("".join(f"{interval * 1e9:.9f}\n" for interval in intervals))
    command = ["vvp", "-n", str(program), f"+model_parameters={Path(parameters).resolve()}", f"+intervals={listed}", f"+vdd={vdd}"]
    run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return conversions(run.stdout + run.stderr, len(intervals), run.returncode)


def conversions(text, expected, returncode=0):
    """Records of the model bench's output: interval, code, flags, E0 and crossing, in seconds."""
    if returncode != 0 or re.search(r"^(FATAL|ERROR|Error)\b|dart_model(_bench)?: ", text, re.M):
        raise MeasureError("the model run failed: " + "\n".join(text.strip().split("\n")[-5:]))
    found = [{"interval": float(m[1]) * 1e-9, "code": int(m[2]), "ovf": m[3] == "1", "unf": m[4] == "1",
              "miss": m[5] == "1", "e0": float(m[6]) * 1e-9, "crossing": float(m[7]) * 1e-9}
             for m in CONVERSION.finditer(text)]
    total = re.search(r"^conversions = (\d+)$", text, re.M)
    if not total or int(total[1]) != expected or len(found) != expected:
        raise MeasureError(f"the model converted {len(found)} intervals, not {expected}")
    return found


# Figures of the model
def model_stretch(records):
    """Change of the crossing after E0 over the change of the interval, first to last conversion."""
    first, last = records[0], records[-1]
    if min(first["crossing"], last["crossing"]) < 0:
        raise MeasureError("a model conversion has no crossing")
    step = last["interval"] - first["interval"]
    if abs(step) < 0.1 * PERIOD:
        raise MeasureError(f"the model's intervals differ by only {step * 1e12:.1f} ps")
    return ((last["crossing"] - last["e0"]) - (first["crossing"] - first["e0"])) / step


def even_intervals(count=HISTOGRAM_INTERVALS):
    """Intervals spread evenly over 0.5 to 1.5 periods, each in the middle of its share."""
    return [PERIOD * (0.5 + (index + 0.5) / count) for index in range(count)]


def write_codes(path, records):
    lines = ["interval_ns,code,ovf,unf"]
    lines += [f"{r['interval'] * 1e9:.6f},{r['code']},{int(r['ovf'])},{int(r['unf'])}" for r in records]
    Path(path).write_text("\n".join(lines) + "\n")


# The bench
def simulate(folder):
    """Write and run every deck, each in its own subfolder."""
    header, netlist = runs.environment("SIGNOFF_HEADER"), runs.environment("SIGNOFF_NETLIST")
    decks = []
    for name, deck in DECKS.items():
        parameters = {key: f"{value:.6g}" for key, value in ramp_times().items()} if name == "ramp" else {}
        decks.append(runs.write_deck(deck, ROOT, Path(folder) / name, header, netlist, parameters,
                                     f"Dart-Stretch model bench, {name}"))
    runs.run_together(decks)


def measure(folder, vdd):
    folder = Path(folder)
    parameters = fit(folder, vdd)
    path = folder / "model.params"
    write_parameters(path, parameters)
    print(f"wrote {path}")
    program = build(folder)

    # Stretch against the transistors, on the whole circuit's intervals
    circuit = circuit_conversions(folder, vdd)
    transistors = figures.stretch_factor(circuit)
    records = convert(program, path, [one.interval for one in circuit], folder, "stretch", vdd)
    for record in records:
        print(f"model: interval {record['interval'] * 1e12:.1f} ps, code {record['code']}, crossing "
              f"{(record['crossing'] - record['e0']) * 1e9:.4f} ns after E0")
    model = model_stretch(records)
    error = 100 * (model - transistors) / transistors
    print(f"stretch: model {model:.4f}, transistors {transistors:.4f}, model off by {error:+.3f}%")

    # Histogram of evenly spaced intervals
    print(f"converting {HISTOGRAM_INTERVALS} evenly spaced intervals with the model")
    records = convert(program, path, even_intervals(), folder, "histogram", vdd)
    write_codes(folder / "codes.csv", records)
    flagged = [r for r in records if r["ovf"] or r["unf"] or r["miss"]]
    if flagged:
        raise MeasureError(f"{len(flagged)} of the model's conversions from 0.5 to 1.5 periods were flagged, the first "
                           f"at {flagged[0]['interval'] * 1e12:.1f} ps")
    found = linearity.linearity([r["code"] for r in records])
    codes, dnl, inl = found.codes, found.dnl, found.inl
    worst = int(np.argmax(np.abs(dnl)))
    print(f"codes {codes[0] - 1} to {codes[-1] + 1}; worst DNL {dnl[worst]:+.3f} LSB at code {codes[worst]}, "
          f"worst INL {inl[np.argmax(np.abs(inl))]:+.3f} LSB")
    return {"stretch_error_pct": abs(error), "stretch_model": model, "stretch_transistors": transistors,
            "dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl)))}


def main(argv=None):
    return runs.command_main("Dart-Stretch model, fitted from block simulations, against the transistors", simulate, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
