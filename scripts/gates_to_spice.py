#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import os
import re
import sys

POWER_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
SUPPLY_NODES = ("VDD", "VSS")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_PATTERN = re.compile(r"^(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?$")
SLICE_PATTERN = re.compile(r"^(" + IDENTIFIER + r")\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]$")
RANGE_PATTERN = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
INSTANCE_PATTERN = re.compile(
    r"^(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
CONNECTION_PATTERN = re.compile(r"^\.(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def read_cell_ports(path):
    """Port order of every .subckt in the kit's cell SPICE."""
    ports = {}
    logical_lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and logical_lines:
                logical_lines[-1] += " " + line[1:]
            else:
                logical_lines.append(line)
    for line in logical_lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 3:
                raise NetlistError(f"{path}: short .subckt line: {line}")
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines found")
    return ports


def read_pin_directions(path, cells):
    """Direction of each pin of the named cells, from a Liberty file."""
    wanted = set(cells)
    directions = {}
    cell = None
    pin = None
    token = re.compile(
        r'\b(cell|pin|pg_pin)\s*\(\s*"?([^")]+?)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        text = handle.read()
    for match in token.finditer(text):
        kind, name, direction = match.groups()
        if kind == "cell":
            cell = name if name in wanted else None
            pin = None
        elif kind == "pin":
            pin = name
        elif kind == "pg_pin":
            pin = None
        elif cell and pin:
            directions.setdefault(cell, {})[pin] = direction
    missing = wanted - set(directions)
    if missing:
        raise NetlistError(f"{path}: no pins found for {', '.join(sorted(missing))}")
    return directions


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def split_top_level(text, separator):
    """Split on a separator outside parentheses and escaped names."""
    parts = []
    depth = 0
    start = 0
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            while index < len(text) and not text[index].isspace():
                index += 1
            continue
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError("unbalanced ')'")
        elif char == separator and depth == 0:
            parts.append(text[start:index])
            start = index + 1
        index += 1
    if depth != 0:
        raise NetlistError("unbalanced '('")
    parts.append(text[start:])
    return parts


def plain_name(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.aliases = []
        self.instances = []

    def declare(self, names, width, direction=None):
        for name in names:
            if not re.fullmatch(IDENTIFIER, name):
                raise NetlistError(f"bad net name '{name}'")
            name = plain_name(name)
            if name in self.widths and self.widths[name] != width:
                raise NetlistError(f"net '{name}' declared with two widths")
            self.widths[name] = width
            if direction:
                self.directions[name] = direction

    def bits(self, expression, where):
        """Return every bit that an assign side names, most significant first."""
        expression = expression.strip()
        match = SLICE_PATTERN.match(expression)
        if match:
            name = plain_name(match.group(1))
            high, low = int(match.group(2)), int(match.group(3))
        else:
            match = NET_PATTERN.match(expression)
            name = plain_name(match.group(1)) if match else None
            if not match or match.group(2) is not None or self.widths.get(name) is None:
                return [self.net(expression, where)]
            high, low = self.widths[name]
        step = -1 if high >= low else 1
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
            name = "\\" + name + " "
        return [self.net(f"{name}[{index}]", where) for index in range(high, low + step, step)]

    def net(self, expression, where):
        """Return the bit that an expression names, as (name, index)."""
        expression = expression.strip()
        if not expression:
            return None
        if re.match(r"^\d*'[bBdDhH]", expression) or expression[0].isdigit():
            raise NetlistError(f"{where}: constant '{expression}' needs a tie cell")
        if expression.startswith("{"):
            raise NetlistError(f"{where}: concatenation '{expression}' is not supported")
        match = NET_PATTERN.match(expression)
        if not match:
            raise NetlistError(f"{where}: cannot parse net '{expression}'")
        name = plain_name(match.group(1))
        index = None if match.group(2) is None else int(match.group(2))
        if name not in self.widths:
            raise NetlistError(f"{where}: undeclared net '{name}'")
        width = self.widths[name]
        if width is None and index is not None:
            raise NetlistError(f"{where}: bit select of scalar net '{name}'")
        if width is not None:
            if index is None:
                raise NetlistError(f"{where}: whole bus '{name}' on a single pin")
            low, high = sorted(width)
            if not low <= index <= high:
                raise NetlistError(f"{where}: index {index} outside bus '{name}'")
        return (name, index)


def parse_declaration(module, keyword, body):
    body = body.strip()
    width = None
    match = RANGE_PATTERN.match(body)
    if match:
        width = (int(match.group(1)), int(match.group(2)))
        body = match.group(3)
    if body.startswith("["):
        raise NetlistError(f"cannot parse range in '{keyword} {body}'")
    names = [name.strip() for name in body.split(",")]
    if any(not name for name in names):
        raise NetlistError(f"empty name in '{keyword} {body}'")
    direction = keyword if keyword in ("input", "output") else None
    module.declare(names, width, direction)


def parse_verilog(text):
    text = strip_comments(text).strip()
    if not text.endswith("endmodule"):
        raise NetlistError("netlist does not end with endmodule")
    text = text[: -len("endmodule")]
    if "endmodule" in text:
        raise NetlistError("more than one module in the netlist")

    module = Module()
    statements = [part.strip() for part in split_top_level(text, ";")]
    if statements[-1]:
        raise NetlistError(f"unterminated statement: '{statements[-1][:60]}'")
    statements = statements[:-1]

    header = re.match(r"^module\s+(" + IDENTIFIER + r")\s*\((.*)\)$",
                      statements[0] if statements else "", re.S)
    if not header:
        raise NetlistError("netlist does not start with a module header")
    module.name = plain_name(header.group(1))
    module.ports = [plain_name(port.strip()) for port in header.group(2).split(",")
                    if port.strip()]

    for statement in statements[1:]:
        keyword = statement.split(None, 1)[0] if statement else ""
        if keyword in ("input", "output", "wire"):
            parse_declaration(module, keyword, statement[len(keyword):])
        elif keyword == "inout":
            raise NetlistError(f"inout port is not supported: '{statement}'")
        elif keyword == "assign":
            sides = statement[len("assign"):].split("=")
            if len(sides) != 2:
                raise NetlistError(f"cannot parse '{statement}'")
            module.aliases.append((sides[0].strip(), sides[1].strip()))
        else:
            match = INSTANCE_PATTERN.match(statement)
            if not match:
                raise NetlistError(f"cannot parse statement '{statement[:80]}'")
            cell, instance, body = match.groups()
            connections = {}
            for item in split_top_level(body, ","):
                item = item.strip()
                pin = CONNECTION_PATTERN.match(item)
                if not pin:
                    raise NetlistError(
                        f"{plain_name(instance)}: cannot parse connection '{item}'")
                pin_name = plain_name(pin.group(1))
                if pin_name in connections:
                    raise NetlistError(f"{plain_name(instance)}: pin {pin_name} given twice")
                connections[pin_name] = pin.group(2)
            module.instances.append((plain_name(cell), plain_name(instance), connections))

    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
        if module.widths[port] is not None:
            raise NetlistError(f"bus port '{port}' is not supported")
    return module


def node_name(net):
    name, index = net
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(verilog_text, cell_ports, directions_for):
    module = parse_verilog(verilog_text)
    for port in module.ports:
        if port in SUPPLY_NODES:
            raise NetlistError(f"port '{port}' clashes with a supply node")

    # Join the nets of each assign, keeping a port name where there is one
    representative = {}

    def find(net):
        while net in representative:
            net = representative[net]
        return net

    pairs = []
    for left, right in module.aliases:
        left_bits = module.bits(left, "assign")
        right_bits = module.bits(right, "assign")
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"assign {left} = {right} joins unequal widths")
        pairs.extend(zip(left_bits, right_bits))

    for left_net, right_net in pairs:
        left = node_name(left_net)
        right = node_name(right_net)
        left_net = find(left_net)
        right_net = find(right_net)
        if left_net == right_net:
            continue
        left_port = left_net[1] is None and left_net[0] in module.ports
        right_port = right_net[1] is None and right_net[0] in module.ports
        if left_port and right_port:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        if left_port:
            representative[right_net] = left_net
        else:
            representative[left_net] = right_net

    # Name each node once
    nodes = {}
    owners = {}

    def node(net):
        net = find(net)
        if net not in nodes:
            text = node_name(net)
            if text in owners or text in SUPPLY_NODES:
                raise NetlistError(f"two nets map to the SPICE node '{text}'")
            owners[text] = net
            nodes[net] = text
        return nodes[net]

    for port in module.ports:
        node((port, None))

    cells = sorted({cell for cell, _, _ in module.instances})
    for cell in cells:
        if cell not in cell_ports:
            raise NetlistError(f"unknown cell '{cell}'")
    directions = directions_for(cells) if cells else {}

    lines = [f".subckt {module.name} {' '.join(SUPPLY_NODES)} {' '.join(module.ports)}"]
    for cell, instance, connections in module.instances:
        ports = cell_ports[cell]
        for pin in connections:
            if pin not in ports:
                raise NetlistError(f"{instance}: cell {cell} has no pin {pin}")
            if pin in POWER_PINS:
                raise NetlistError(f"{instance}: power pin {pin} is connected in the netlist")
        order = []
        for pin in ports:
            if pin in POWER_PINS:
                order.append(POWER_PINS[pin])
                continue
            net = module.net(connections.get(pin, ""), f"{instance}.{pin}")
            if net is None:
                if directions.get(cell, {}).get(pin) != "output":
                    raise NetlistError(f"{instance}: input pin {pin} of {cell} is not connected")
                net = (f"open_{instance}_{pin}", None)
            order.append(node(net))
        lines.append(f"x{node_name((instance, None))} {' '.join(order)} {cell}")
    lines.append(".ends")
    return module, "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--cells", default=kit_file("spice", "sky130_fd_sc_hd.spice"),
                        help="the kit's cell SPICE, read for each cell's port order")
    parser.add_argument("--liberty", default=kit_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="Liberty file, read for the direction of unconnected pins")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading cell ports from {arguments.cells}")
        cell_ports = read_cell_ports(arguments.cells)
        print(f"reading {arguments.verilog}")
        with open(arguments.verilog) as handle:
            text = handle.read()
        module, spice = convert(
            text, cell_ports, lambda cells: read_pin_directions(arguments.liberty, cells))
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    title = f"* {module.name} gate netlist, written by gates_to_spice.py from {os.path.basename(arguments.verilog)}\n\n"
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(title + spice)
    print(f"wrote {len(module.instances)} cell instances to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
