#!/usr/bin/env python3
# ==============================================================================
# switch_drive.py   Switch-gate drivers cut from the synthesised controller
# ==============================================================================

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vlog2spice import CONSTANT, Nets, parse_module, read_cells, spice_name, strip_comments  # noqa: E402

OUTPUT_PIN = re.compile(r"(Q|Q_N|X|Y|Z|L_HI|L_LO|GCLK)")
SCAN_NEXT = "(SCE*SCD)+(!SCE*D)"


def fail(message):
    sys.exit(f"switch_drive: {message}")


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
# Only what the walk needs: each pin's function, and the ff group of a
# flip-flop, both straight under the cell. The ff of a scan cell's test_cell
# group is left out.

def bare(expression):
    expression = expression.replace(" ", "")
    while True:
        shorter = re.sub(r"\((!?\w+)\)", r"\1", expression)
        if shorter == expression:
            return expression
        expression = shorter

def read_liberty(path):
    cells = {}
    stack = []
    cell = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            group = re.match(r"(\w+)\s*\((.*)\)\s*\{$", line)
            if group:
                kind, name = group.group(1), group.group(2).replace('"', "").strip()
                stack.append((kind, name))
                if kind == "cell" and len(stack) == 2:
                    cell = {"functions": {}, "ff": None}
                    cells[name] = cell
                elif kind == "ff" and cell is not None and len(stack) == 3:
                    cell["ff"] = {"outputs": [part.strip() for part in name.split(",")]}
                continue
            if line.startswith("}"):
                if stack:
                    kind, _ = stack.pop()
                    if kind == "cell":
                        cell = None
                continue
            attribute = re.match(r"(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", line)
            if not attribute or cell is None or not stack:
                continue
            key, value = attribute.group(1), attribute.group(2).strip()
            kind, name = stack[-1]
            if len(stack) != 3:
                continue
            if kind == "pin" and key == "function":
                cell["functions"][name] = bare(value)
            elif kind == "ff" and key in ("clocked_on", "next_state", "clear", "preset"):
                cell["ff"][key] = value.replace(" ", "")
    if not cells:
        fail(f"no cell found in {path}")
    return cells


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Netlist:
    def __init__(self, path, top, cell_pins):
        with open(path) as handle:
            text = strip_comments(handle.read())
        self.ports, assigns, self.instances = parse_module(text, top)
        self.nets = Nets()
        self.tied = {}
        port_set = set(self.ports)
        for left, right in assigns:
            if re.fullmatch(CONSTANT, right):
                self.tied[left] = right[-1]
            else:
                self.nets.join(left, right, port_set)
        self.drivers = {}
        self.readers = {}
        for index, (cell, name, pins) in enumerate(self.instances):
            if cell not in cell_pins:
                fail(f"cell {cell} of {name} is not in the kit's SPICE")
            for pin, net in pins.items():
                if not net:
                    continue
                if re.fullmatch(CONSTANT, net):
                    continue
                root = self.nets.find(net)
                if OUTPUT_PIN.fullmatch(pin):
                    self.drivers[root] = (index, pin)
                else:
                    self.readers.setdefault(root, []).append((index, pin))

    def root(self, net):
        return self.nets.find(net)

    def constant(self, net):
        """0 or 1 for a net tied by a constant or a tie cell, else None."""
        if re.fullmatch(CONSTANT, net):
            return net[-1]
        root = self.root(net)
        for name, value in self.tied.items():
            if self.root(name) == root:
                return value
        driver = self.drivers.get(root)
        if driver:
            cell, _, _ = self.instances[driver[0]]
            if cell.startswith("sg13g2_tiehi"):
                return "1"
            if cell.startswith("sg13g2_tielo"):
                return "0"
        return None


# ------------------------------------------------------------------------------
# Walk from a port back to its register
# ------------------------------------------------------------------------------

def walk(netlist, liberty, port):
    """Cells from the register to the port, register first, and whether the
    register holds the port's value inverted."""
    path = []
    inverted = False
    net = netlist.root(port)
    for _ in range(len(netlist.instances)):
        driver = netlist.drivers.get(net)
        if driver is None:
            fail(f"net {net} on the way to {port} has no driver")
        index, pin = driver
        cell, name, pins = netlist.instances[index]
        info = liberty.get(cell)
        if info is None:
            fail(f"cell {cell} of {name} is not in the Liberty")
        function = info["functions"].get(pin, "")
        path.insert(0, index)
        if info["ff"]:
            outputs = info["ff"]["outputs"]
            if function == outputs[0]:
                return path, inverted
            if function == outputs[1] or function == "!" + outputs[0]:
                return path, not inverted
            fail(f"pin {pin} of {name} ({cell}) is not a register output")
        single = re.fullmatch(r"(!?)(\w+)", function)
        if not single or single.group(2) not in pins:
            fail(f"{name} ({cell}) on the way to {port} is neither a buffer, an inverter nor a register")
        if single.group(1):
            inverted = not inverted
        net = netlist.root(pins[single.group(2)])
    fail(f"no register found behind {port}")


def active_low(expression):
    match = re.fullmatch(r"!(\w+)", expression or "")
    return match.group(1) if match else None


def reset_source(netlist, net):
    """The reset port that a net comes from through buffers, or None."""
    root = netlist.root(net)
    for _ in range(len(netlist.instances)):
        if root in netlist.ports:
            return root
        driver = netlist.drivers.get(root)
        if driver is None:
            return None
        cell, _, pins = netlist.instances[driver[0]]
        if not re.match(r"sg13g2_buf_", cell):
            return None
        root = netlist.root(pins["A"])
    return None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the cells that drive TRK and TRK_N in the synthesised "
                                                 "controller, with their loads, as a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cells", required=True, help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("--top", default="lacramp_ctrl")
    parser.add_argument("--name", default="lacramp_switch_drive")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    cell_pins, cell_devices = read_cells(options.cells)
    liberty = read_liberty(options.liberty)
    netlist = Netlist(options.netlist, options.top, cell_pins)

    # registers and the cells after them
    # Each register is fed with the next value of what it holds: TRK_NEXT
    # where that is TRK, TRK_N_NEXT where it is TRK_N.
    data = {}
    on_path = []
    for port in ("TRK", "TRK_N"):
        path, inverted = walk(netlist, liberty, port)
        holds = {"TRK": "TRK_N", "TRK_N": "TRK"}[port] if inverted else port
        register = path[0]
        if data.setdefault(register, holds) != holds:
            fail(f"register {netlist.instances[register][1]} would hold both TRK and TRK_N")
        for index in path:
            if index not in on_path:
                on_path.append(index)

    # every register on one clock net, reset from RST_N
    clocks = set()
    nodes = {}
    for index, holds in data.items():
        cell, name, pins = netlist.instances[index]
        ff = liberty[cell]["ff"]
        clock = ff.get("clocked_on", "")
        if clock not in pins:
            fail(f"register {name} ({cell}) has no clock pin {clock}")
        clocks.add(netlist.root(pins[clock]))
        connect = {clock: "CLK"}
        next_state = ff.get("next_state", "")
        if next_state == SCAN_NEXT:
            if netlist.constant(pins.get("SCE", "")) != "0":
                fail(f"scan enable of {name} ({cell}) is not tied low")
            connect["SCD"] = "VSS"
            connect["SCE"] = "VSS"
            next_state = "D"
        if next_state not in pins:
            fail(f"register {name} ({cell}) has a next state {ff.get('next_state')} that the bench can't feed")
        connect[next_state] = f"{holds}_NEXT"
        resets = []
        for key in ("clear", "preset"):
            pin = active_low(ff.get(key))
            if ff.get(key) and not pin:
                fail(f"register {name} ({cell}) has a {key} that is not a low-active pin")
            if not pin:
                continue
            value = netlist.constant(pins.get(pin, ""))
            if value is not None:
                connect[pin] = "VDD" if value == "1" else "VSS"
            elif reset_source(netlist, pins.get(pin, "")) == "RST_N":
                connect[pin] = "RST_N"
                resets.append(key)
            else:
                fail(f"{key} pin {pin} of {name} ({cell}) comes neither from RST_N nor from a constant")
        if len(resets) != 1:
            fail(f"register {name} ({cell}) is not reset by RST_N alone")
        nodes[index] = connect
    if len(clocks) != 1:
        fail(f"the switch registers are clocked from {len(clocks)} nets {sorted(clocks)}, which the bench "
             f"does not reproduce")

    # nets of the path and their other readers
    path_nets = set()
    for index in on_path:
        cell, name, pins = netlist.instances[index]
        for pin, net in pins.items():
            if net and OUTPUT_PIN.fullmatch(pin):
                path_nets.add(netlist.root(net))
    loads = []
    for net in sorted(path_nets):
        for index, pin in netlist.readers.get(net, []):
            if index not in on_path:
                loads.append((index, pin, net))

    def node(net):
        return net if net in ("TRK", "TRK_N") else f"n_{spice_name(net)}"

    lines = []
    counted = []
    for index in on_path:
        cell, name, pins = netlist.instances[index]
        fields = []
        for pin in cell_pins[cell]:
            if pin in ("VDD", "VSS"):
                fields.append(pin)
            elif index in nodes and pin in nodes[index]:
                fields.append(nodes[index][pin])
            elif pins.get(pin) and netlist.root(pins[pin]) in path_nets:
                fields.append(node(netlist.root(pins[pin])))
            elif OUTPUT_PIN.fullmatch(pin):
                fields.append(f"nc_{spice_name(name)}_{pin}")
            else:
                fail(f"input {pin} of {name} ({cell}) is not reproduced by the bench")
        lines.append(f"X{spice_name(name)} {' '.join(fields)} {cell}")
        counted.append(cell)
    load_lines = []
    for index, load_pin, net in loads:
        cell, name, pins = netlist.instances[index]
        fields = []
        for pin in cell_pins[cell]:
            if pin in ("VDD", "VSS"):
                fields.append(pin)
            elif pin == load_pin:
                fields.append(node(net))
            elif OUTPUT_PIN.fullmatch(pin):
                fields.append(f"nc_{spice_name(name)}_{pin}")
            else:
                fields.append("VSS")
        load_lines.append(f"Xload{spice_name(name)}_{load_pin} {' '.join(fields)} {cell}")
        counted.append(cell)

    transistors = sum(cell_devices[cell] for cell in counted)
    with open(options.output, "w") as handle:
        handle.write("* " + "=" * 78 + "\n")
        handle.write(f"* {os.path.basename(options.output)}   TRK and TRK_N drivers of the synthesised controller\n")
        handle.write("* " + "=" * 78 + "\n")
        handle.write(f"* Generated by tools/switch_drive.py from {options.netlist}: the registers\n"
                     f"* behind TRK and TRK_N and the cells after them, then every other input\n"
                     f"* that the netlist hangs on those nets, with its other inputs at VSS.\n"
                     f"* {len(counted)} cells, {transistors} transistors.\n\n")
        handle.write(f".subckt {options.name} CLK RST_N TRK_NEXT TRK_N_NEXT TRK TRK_N VDD VSS\n")
        handle.write("* registers and the cells after them\n")
        handle.write("\n".join(lines) + "\n")
        if load_lines:
            handle.write("* loads\n")
            handle.write("\n".join(load_lines) + "\n")
        handle.write(f".ends {options.name}\n")

    chain = "; ".join(f"{netlist.instances[index][1]} {netlist.instances[index][0]}" for index in on_path)
    print(f"switch_drive: {len(data)} register(s), path {chain}, {len(loads)} loads, written to {options.output}")


if __name__ == "__main__":
    main()
