#!/usr/bin/env python3
"""Write the ctrl subcircuit from the Yosys gate netlist and the kit's SPICE cells.

Yosys's write_spice can't replace this script. Given the kit cells as blackbox
modules in their SPICE port order (Yosys's Verilog reader stops on the specify
blocks of the kit's Verilog, and read_liberty gives the Liberty pin order, A Y
for sg13g2_inv_1), it numbers the instances X0 to X413 instead of keeping their
names, writes bus bits as state.3 and puts the VDD and VSS of every cell on a
_NC node of its own. benches/quiescent_state.inc is checked against the instance
names and flip-flop nets, so we parse the netlist here.
"""

import argparse
import os
import re
import sys

SUBCKT_PORTS = (
    ["clk", "en", "test"]
    + [f"code{k}" for k in range(8)]
    + ["dec", "far_above", "far_below", "deep_below"]
    + [f"sw{k}" for k in range(8)]
    + ["pd", "bleed", "boost", "ready", "latch_en", "vdd", "vss"]
)

# module port bits as Yosys names them, against the subcircuit nodes
PORT_BITS = {
    "clk": "clk",
    "en": "en",
    "test": "test",
    "dec": "dec",
    "far_above": "far_above",
    "far_below": "far_below",
    "deep_below": "deep_below",
    "pd": "pd",
    "bleed": "bleed",
    "boost": "boost",
    "ready": "ready",
    "latch_en": "latch_en",
}
PORT_BITS.update({f"code_in[{k}]": f"code{k}" for k in range(8)})
PORT_BITS.update({f"sw[{k}]": f"sw{k}" for k in range(8)})

SUPPLY_NODES = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>/\*.*?\*/|//[^\n]*)
      | (?P<escaped>\\\S+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
      | (?P<punct>[()\[\];,.:{}=])""",
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


def tokenize(text, source):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}:{line}: cannot parse {text[position:position + 30]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            line = text.count("\n", 0, position) + 1
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def fail(self, message):
        if self.index < len(self.tokens):
            line = self.tokens[self.index][2]
            found = self.tokens[self.index][1]
        else:
            line, found = "end", "end of file"
        raise NetlistError(f"{self.source}:{line}: {message} (found {found!r})")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            self.fail(f"expected {value or kind}")
        token_kind, token_value, _ = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token_value != value):
            self.fail(f"expected {value or kind}")
        self.index += 1
        return token_value

    def net(self):
        if self.peek() in ("{",) or (self.index < len(self.tokens) and self.tokens[self.index][0] == "number"):
            self.fail("constant or concatenation on a cell pin, expected a tie cell")
        name = self.take("name")
        if self.peek() == "[":
            self.take(value="[")
            bit = self.take("number")
            self.take(value="]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        self.take(value="module")
        name = self.take("name")
        self.take(value="(")
        ports = [self.take("name")]
        while self.peek() == ",":
            self.take(value=",")
            ports.append(self.take("name"))
        self.take(value=")")
        self.take(value=";")

        widths = {}
        directions = {}
        instances = []
        while True:
            word = self.peek()
            if word == "endmodule":
                self.take()
                break
            if word in ("input", "output", "inout", "wire"):
                self.take()
                width = 1
                if self.peek() == "[":
                    self.take(value="[")
                    high = int(self.take("number"))
                    self.take(value=":")
                    low = int(self.take("number"))
                    self.take(value="]")
                    if low != 0:
                        self.fail("bus not based at bit 0")
                    width = high + 1
                names = [self.take("name")]
                while self.peek() == ",":
                    self.take(value=",")
                    names.append(self.take("name"))
                self.take(value=";")
                for item in names:
                    widths[item] = width
                    if word != "wire":
                        directions[item] = word
                continue
            if word == "assign":
                self.fail("assign statement, expected only cell instances")
            cell = self.take("name")
            instance = self.take("name")
            self.take(value="(")
            pins = {}
            while self.peek() == ".":
                self.take(value=".")
                pin = self.take("name")
                self.take(value="(")
                if self.peek() == ")":
                    self.fail(f"empty connection on {instance}.{pin}")
                if pin in pins:
                    self.fail(f"pin {pin} connected twice on {instance}")
                pins[pin] = self.net()
                self.take(value=")")
                if self.peek() == ",":
                    self.take(value=",")
            self.take(value=")")
            self.take(value=";")
            instances.append((cell, instance, pins))

        if self.index != len(self.tokens):
            self.fail("text after endmodule")
        return name, ports, widths, directions, instances


def read_kit_cells(path):
    cells = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_pin_directions(path):
    """Pin directions of every cell, from the Liberty cell and pin groups."""
    directions = {}
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    group = re.compile(r'^\s*(cell|pin)\s*\(\s*"?([\w]+)"?\s*\)\s*\{')
    direction = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?\s*;')
    with open(path) as handle:
        for line in handle:
            match = group.match(line)
            if match and match.group(1) == "cell":
                cell, cell_depth = match.group(2), depth + 1
                directions[cell] = {}
            elif match and cell:
                pin, pin_depth = match.group(2), depth + 1
            match = direction.match(line)
            if match and cell and pin:
                directions[cell][pin] = match.group(1)
            depth += line.count("{") - line.count("}")
            if pin and depth < pin_depth:
                pin = None
            if cell and depth < cell_depth:
                cell = None
    if not directions:
        raise NetlistError(f"{path}: no Liberty cell found")
    return directions


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
    return "n" + name if name[0].isdigit() else name


def convert(netlist_path, kit_spice_path, liberty_path):
    with open(netlist_path) as handle:
        text = handle.read()
    parser = Parser(tokenize(text, netlist_path), netlist_path)
    module, ports, widths, port_directions, instances = parser.module()
    if module != "ctrl":
        raise NetlistError(f"{netlist_path}: module {module}, expected ctrl")
    if not instances:
        raise NetlistError(f"{netlist_path}: no cell instances")

    # port bits
    bits = set()
    for port in ports:
        if port not in port_directions:
            raise NetlistError(f"{netlist_path}: port {port} has no direction")
        if widths[port] == 1:
            bits.add(port)
        else:
            bits.update(f"{port}[{k}]" for k in range(widths[port]))
    missing = sorted(set(PORT_BITS) - bits)
    extra = sorted(bits - set(PORT_BITS))
    if missing or extra:
        raise NetlistError(f"{netlist_path}: ports missing {missing}, unexpected {extra}")

    kit_cells = read_kit_cells(kit_spice_path)
    pin_directions = read_pin_directions(liberty_path)

    # net names, with port bits under their subcircuit names
    names = dict(PORT_BITS)
    taken = set(SUBCKT_PORTS)

    def node(net):
        if net not in names:
            name = spice_name(net)
            while name in taken:
                name += "_"
            names[net] = name
            taken.add(name)
        return names[net]

    driven = {bit for bit in PORT_BITS if port_directions[re.sub(r"\[\d+\]$", "", bit)] == "input"}
    loads = []
    lines = []
    instance_names = set()
    spare = 0
    for cell, instance, pins in instances:
        if cell not in kit_cells:
            raise NetlistError(f"{netlist_path}: cell {cell} ({instance}) is not in {kit_spice_path}")
        if cell not in pin_directions:
            raise NetlistError(f"{netlist_path}: cell {cell} ({instance}) is not in {liberty_path}")
        kit_ports = kit_cells[cell]
        unknown = sorted(set(pins) - set(kit_ports))
        if unknown:
            raise NetlistError(f"{netlist_path}: {instance} ({cell}) has unknown pins {unknown}")
        nodes = []
        for port in kit_ports:
            if port in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[port])
                continue
            direction = pin_directions[cell].get(port)
            if direction is None:
                raise NetlistError(f"{liberty_path}: {cell} has no direction for {port}")
            if port in pins:
                nodes.append(node(pins[port]))
                if direction == "output":
                    if pins[port] in driven:
                        raise NetlistError(f"{netlist_path}: net {pins[port]} has two drivers")
                    driven.add(pins[port])
                else:
                    loads.append((pins[port], instance, port))
            elif direction == "output":
                # An open output gets a node of its own, never one a net already uses.
                spare += 1
                while f"open{spare}" in taken:
                    spare += 1
                taken.add(f"open{spare}")
                nodes.append(f"open{spare}")
            else:
                raise NetlistError(f"{netlist_path}: {instance} ({cell}) leaves input {port} open")
        instance_name = "X" + spice_name(instance)
        if instance_name in instance_names:
            raise NetlistError(f"{netlist_path}: instance name {instance_name} used twice")
        instance_names.add(instance_name)
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")

    undriven = sorted({f"{net} ({instance}.{port})" for net, instance, port in loads if net not in driven})
    undriven += sorted(bit for bit in PORT_BITS if bit not in driven)
    if undriven:
        raise NetlistError(f"{netlist_path}: undriven nets {undriven}")

    header = [
        "* ctrl: kit standard cells from the Yosys netlist, written by scripts/ctrl_spice.py",
        f".include {os.path.abspath(kit_spice_path)}",
        "",
        ".subckt ctrl " + " ".join(SUBCKT_PORTS[:12]),
        "+ " + " ".join(SUBCKT_PORTS[12:]),
    ]
    return "\n".join(header + lines + [".ends ctrl", ""]), len(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        text, count = convert(args.netlist, args.kit_spice, args.liberty)
    except (NetlistError, OSError) as error:
        sys.exit(f"ctrl_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"ctrl_spice: {count} cells written to {args.output}")


if __name__ == "__main__":
    main()
