"""Top-level netlist: the switches and the edges that bound the interval"""

from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
# The levels above the kit cells and the analog leaf blocks, flattened into one netlist for the checks
LEVELS = ["dart_top", "dart_analog", "dart_edge"]

# Switch control ports of the analog cells, by their place in the port list (from 0)
SWITCH_PORTS = {"dart_sink": {7: "DIS", 8: "DISB"}, "dart_source": {6: "CHG", 7: "CHGB"}, "dart_reset": {2: "RST", 3: "RSTB"}}
INTERVAL_SWITCHES = {"dart_sink": ["DIS", "DISB"], "dart_reset": ["RST", "RSTB"]}
CELL_PREFIX = "sky130_fd_sc_hd__"


def statements(text):
    """The netlist's statements, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def parse(text):
    """Kit cells as (inputs, output), analog cell instances, and the nets that bridges drive."""
    cells, blocks, bridged = [], [], set()
    models = {}
    for statement in statements(text):
        words = statement.split()
        if words[0].lower() == ".model":
            models[words[1]] = words[2]
    for statement in statements(text):
        words = statement.replace("[", " [ ").replace("]", " ] ").split()
        name = words[0]
        if name[0] in "Xx" and words[-1].startswith(CELL_PREFIX):
            # hd cells: inputs, then VGND VNB VPB VPWR, then the output
            cells.append((words[1:-6], words[-2], name))
        elif name[0] in "Xx":
            blocks.append((words[-1], words[1:-1], name))
        elif name[0] in "Aa":
            model = words[-1]
            groups, current = [], None
            for word in words[1:-1]:
                if word == "[":
                    current = []
                elif word == "]":
                    groups.append(current)
                    current = None
                elif current is not None:
                    current.append(word)
            if models.get(model) in ("dac_bridge", "d_cosim") and len(groups) == 2:
                if models[model] == "dac_bridge":
                    bridged.update(groups[1])
    return cells, blocks, bridged


def switch_nets(blocks):
    """Each switch control net, with the cell and port it drives."""
    nets = {}
    for cell, ports, name in blocks:
        for position, port in SWITCH_PORTS.get(cell, {}).items():
            nets[ports[position]] = (cell, port, name)
    return nets


def fan_in(net, cells, stop):
    """Nets from which net is reached through kit cells alone, up to the nets in stop."""
    drivers = {output: inputs for inputs, output, _ in cells}
    seen, todo = set(), [net]
    while todo:
        current = todo.pop()
        if current in seen:
            continue
        seen.add(current)
        if current not in stop:
            todo.extend(drivers.get(current, []))
    return seen


def problems(text, capture="capture_rx", clock="clk_rx"):
    """What breaks the rule that kit cells drive every switch and bound the interval without a bridge."""
    cells, blocks, bridged = parse(text)
    outputs = {output for _, output, _ in cells}
    found = []
    nets = switch_nets(blocks)
    if len(nets) != sum(len(ports) for ports in SWITCH_PORTS.values()):
        found.append("a switch control port of the sink, source or reset switch is missing")
    for net, (cell, port, name) in sorted(nets.items()):
        if net in bridged:
            found.append(f"{name} {port} ({net}) is a bridge output")
        elif net not in outputs:
            found.append(f"{name} {port} ({net}) is not driven by a kit cell")
    for net, (cell, port, name) in sorted(nets.items()):
        if port in INTERVAL_SWITCHES.get(cell, []):
            cone = fan_in(net, cells, stop={capture, clock} | bridged)
            for source in (capture, clock):
                if source not in cone:
                    found.append(f"{name} {port} ({net}) is not reached from {source} through kit cells alone")
    return found


def subcircuits(text):
    """Each subcircuit's ports and body statements, by name."""
    found, current = {}, None
    for statement in statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(statement)
    return found


def flatten(texts, top):
    """The top subcircuit's statements with every instance of another subcircuit in texts expanded in place,
    its nets renamed: ports to the instance's nets, the rest prefixed with the instance's name."""
    defined = {}
    for text in texts:
        defined.update(subcircuits(text))
    if top not in defined:
        return ""

    def expand(name, rename, prefix):
        ports, body = defined[name]
        lines = []
        for statement in body:
            words = statement.replace("[", " [ ").replace("]", " ] ").split()
            cell = words[-1]
            if words[0][0] in "Xx" and cell in defined:
                nets = [rename.get(net, prefix + net) for net in words[1:-1]]
                inner = dict(zip(defined[cell][0], nets))
                lines += expand(cell, inner, f"{prefix}{words[0]}.")
                continue
            if words[0][0] in "XxAa":
                nets = [word if word in "[]" or "=" in word else rename.get(word, prefix + word) for word in words[1:-1]]
                lines.append(" ".join([prefix + words[0]] + nets + [cell]))
            else:
                lines.append(statement)
        return lines

    ports = defined[top][0]
    return "\n".join(expand(top, {port: port for port in ports}, "")) + "\n"


def top_netlist():
    return flatten([(CELLS / f"{level}.spice").read_text() for level in LEVELS], "dart_top")


def test_top_level_switches_driven_by_kit_cells():
    # from the pins, through the receivers
    assert problems(top_netlist(), capture="CAPTURE", clock="CLK") == []


def test_flatten_keeps_models_and_renames_inner_nets():
    inner = ".subckt inner A Y VDD VSS\nXI A n1 VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1\n.ends inner\n"
    outer = (".subckt outer P Q VDD VSS\n.model m adc_bridge in_low=0.9 in_high=0.9\nXU P Q VDD VSS inner\n"
             "AR [Q] [q_d] m\n.ends outer\n")
    flat = flatten([outer, inner], "outer").split("\n")
    assert ".model m adc_bridge in_low=0.9 in_high=0.9" in flat
    assert "XU.XI P XU.n1 VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1" in flat
    assert "AR [ Q ] [ q_d ] m" in flat


def test_missing_level_gives_an_empty_netlist_that_fails():
    assert flatten([(CELLS / "dart_top.spice").read_text()], "nothing") == ""
    assert problems(flatten([(CELLS / "dart_top.spice").read_text()], "nothing")) != []


SMALL = """* small top
.model drive dac_bridge out_low=0 out_high=1.8
XSINK VDD VSS IREF ng nb nc ncd dis_g dis_b_g ramp ipd dart_sink
XSOURCE VDD VSS ipd pg pb pc chg_g chg_b_g ramp dart_source
XRESET VDD VSS rst_g rst_b_g ramp vstart dart_reset
XSET capture_rx gate_b VSS VSS VDD VDD gate sky130_fd_sc_hd__nand2_1
XCLR clk_rx gate VSS VSS VDD VDD gate_b sky130_fd_sc_hd__nand2_1
XD1 gate_b VSS VSS VDD VDD dis_g sky130_fd_sc_hd__inv_2
XD2 gate VSS VSS VDD VDD dis_b_g sky130_fd_sc_hd__inv_2
XD3 gate hold VSS VSS VDD VDD rst_g sky130_fd_sc_hd__nor2_2
XD4 gate hold VSS VSS VDD VDD rst_b_g sky130_fd_sc_hd__or2_2
XD5 chg VSS VSS VDD VDD chg_g sky130_fd_sc_hd__buf_2
XD6 chg_b VSS VSS VDD VDD chg_b_g sky130_fd_sc_hd__buf_2
XD7 chg VSS VSS VDD VDD chg_b sky130_fd_sc_hd__inv_1
ADRIVE [hold_d chg_d] [hold chg] drive
"""


def test_small_netlist_passes():
    assert problems(SMALL) == []


def test_bridge_driving_a_complement_is_found():
    # The first circuit's inverting bridge on the recharge complement
    text = SMALL.replace("XD6 chg_b VSS VSS VDD VDD chg_b_g sky130_fd_sc_hd__buf_2\n", "")
    text = text.replace("ADRIVE [hold_d chg_d] [hold chg] drive", "ADRIVE [hold_d chg_d chg_d] [hold chg chg_b_g] drive")
    assert problems(text) == ["XSOURCE CHGB (chg_b_g) is a bridge output"]


def test_interval_edge_through_the_logic_is_found():
    # DIS set by the logic instead of the capture receiver
    text = SMALL.replace("XSET capture_rx gate_b", "XSET dis_d gate_b").replace("[hold_d chg_d] [hold chg]", "[hold_d chg_d go] [hold chg dis_d]")
    found = problems(text)
    assert "XSINK DIS (dis_g) is not reached from capture_rx through kit cells alone" in found
    assert "XRESET RST (rst_g) is not reached from capture_rx through kit cells alone" in found
    assert not any("clk_rx" in line for line in found)


def test_missing_switch_port_is_found():
    text = SMALL.replace("XRESET VDD VSS rst_g rst_b_g ramp vstart dart_reset\n", "")
    assert problems(text)[0].startswith("a switch control port")


@pytest.mark.parametrize("text", ["", "* nothing\n"])
def test_empty_netlist_fails(text):
    assert problems(text) != []
