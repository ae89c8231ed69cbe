#!/usr/bin/env python3
# ==============================================================================
# vlog2spice.py   Gate-level Verilog to a SPICE subcircuit
# ==============================================================================

import argparse
import re
import sys


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cells(path):
    pins = {}
    devices = {}
    cell = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cell = fields[1]
                pins[cell] = fields[2:]
                devices[cell] = 0
            elif fields and fields[0].lower().startswith(".ends"):
                cell = None
            elif cell and fields and fields[0][0] in "MmXx":
                devices[cell] += 1
    if not pins:
        sys.exit(f"vlog2spice: no .subckt found in {path}")
    return pins, devices


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*\d+\s*\])?"
CONSTANT = r"\d+'[bh][01xXzZ]"
NET = rf"(?:{IDENTIFIER}|{CONSTANT})"


def clean(name):
    return re.sub(r"\s+", "", name).lstrip("\\")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse_module(text, top):
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        sys.exit(f"vlog2spice: module {top} not found")
    header, body = match.group(1), match.group(2)
    ports = [clean(port) for port in re.findall(IDENTIFIER, header)]

    assigns = [(clean(left), clean(right))
               for left, right in re.findall(rf"\bassign\s+({NET})\s*=\s*({NET})\s*;", body)]

    instances = []
    statements = re.findall(r"\b(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body, re.S)
    for cell, name, connections in statements:
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            pins[pin] = clean(net) if net else None
        instances.append((cell, clean(name), pins))

    unknown = re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", body, re.M)
    for cell, _ in unknown:
        if cell not in ("module", "input", "output", "inout", "wire", "assign") and not cell.startswith("sg13g2_"):
            sys.exit(f"vlog2spice: instance of {cell} is not a kit cell")
    return ports, assigns, instances


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def expand_ports(spec):
    names = []
    for item in spec.split():
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if bus:
            base, first, last = bus.group(1), int(bus.group(2)), int(bus.group(3))
            step = 1 if last >= first else -1
            names += [f"{base}[{i}]" for i in range(first, last + step, step)]
        else:
            names.append(item)
    return names


def spice_name(net):
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, ports):
        root_first, root_second = self.find(first), self.find(second)
        if root_first == root_second:
            return
        if root_first in ports and root_second in ports:
            sys.exit(f"vlog2spice: ports {root_first} and {root_second} are one net")
        if root_second in ports:
            root_first, root_second = root_second, root_first
        self.parent[root_second] = root_first


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write a Yosys gate-level netlist as a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("--cells", required=True, help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", required=True, help="port order, buses as NAME[first:last]")
    parser.add_argument("--power", default="VDD VSS", help="supply ports, last in the port list")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    cell_pins, cell_devices = read_cells(options.cells)
    with open(options.netlist) as handle:
        text = strip_comments(handle.read())
    ports, assigns, instances = parse_module(text, options.top)
    supply, ground = options.power.split()

    # port order check
    order = expand_ports(options.ports)
    if sorted(order) != sorted(ports):
        missing = sorted(set(ports) - set(order))
        extra = sorted(set(order) - set(ports))
        sys.exit(f"vlog2spice: port list differs, not given {missing}, not in module {extra}")

    # aliases
    nets = Nets()
    port_set = set(ports)
    for left, right in assigns:
        if re.fullmatch(CONSTANT, right):
            instances.append(("sg13g2_tiehi" if right.endswith("1") else "sg13g2_tielo",
                              f"tie_{spice_name(left)}", {"L_HI" if right.endswith("1") else "L_LO": left}))
            continue
        nets.join(left, right, port_set)

    # constants on cell pins
    constants = {}
    for _, _, pins in instances:
        for pin, net in pins.items():
            if net and re.fullmatch(CONSTANT, net):
                value = net[-1].lower()
                if value not in "01":
                    sys.exit(f"vlog2spice: undefined constant {net} on pin {pin}")
                constants.setdefault(value, f"const_{value}")
                pins[pin] = constants[value]
    for value, net in constants.items():
        cell, pin = ("sg13g2_tiehi", "L_HI") if value == "1" else ("sg13g2_tielo", "L_LO")
        instances.append((cell, f"tie_{net}", {pin: net}))

    # instances
    lines = []
    seen_nodes = {}
    for cell, name, pins in instances:
        if cell not in cell_pins:
            sys.exit(f"vlog2spice: cell {cell} is not in {options.cells}")
        nodes = []
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pins.get(pin):
                nodes.append(spice_name(nets.find(pins[pin])))
            elif re.fullmatch(r"(Q|Q_N|X|Y|Z|L_HI|L_LO|GCLK)", pin):
                nodes.append(f"nc_{spice_name(name)}_{pin}")
            else:
                sys.exit(f"vlog2spice: input {pin} of {name} ({cell}) is not connected")
        unknown_pins = set(pins) - set(cell_pins[cell])
        if unknown_pins:
            sys.exit(f"vlog2spice: {name} ({cell}) has pins {sorted(unknown_pins)} that the kit cell lacks")
        for node in nodes:
            seen_nodes.setdefault(node.lower(), set()).add(node)
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")

    # ngspice folds case, so two nets may not differ by case alone
    for folded, names in seen_nodes.items():
        if len(names) > 1:
            sys.exit(f"vlog2spice: nets {sorted(names)} differ only by case")

    # ports that no cell reaches
    used = {node for node_set in seen_nodes.values() for node in node_set}
    for port in order:
        if spice_name(nets.find(port)) not in used:
            sys.exit(f"vlog2spice: port {port} reaches no cell")

    port_nodes = [spice_name(port) for port in order] + [supply, ground]
    header = []
    for start in range(0, len(port_nodes), 12):
        prefix = f".subckt {options.name}" if start == 0 else "+"
        header.append(f"{prefix} {' '.join(port_nodes[start:start + 12])}")

    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    transistors = sum(cell_devices[cell] * count for cell, count in counts.items())

    with open(options.output, "w") as handle:
        handle.write("* " + "=" * 78 + "\n")
        handle.write(f"* {options.name}.sp   {options.top} in sg13g2_stdcell cells\n")
        handle.write("* " + "=" * 78 + "\n")
        handle.write(f"* Generated by tools/vlog2spice.py from {options.netlist}, {len(instances)} cells, "
                     f"{transistors} transistors.\n\n")
        handle.write("\n".join(header) + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {options.name}\n")

    print(f"vlog2spice: {len(instances)} cells, {transistors} transistors, {len(counts)} kinds, "
          f"written to {options.output}")


if __name__ == "__main__":
    main()
