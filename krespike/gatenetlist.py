import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUBCKT = "krespike_sequencer_gates"
# Port order of the sequencer's d_cosim subcircuit, which the array instantiates
PORTS = ["clk", "rst_n", "gain_low_req", "settle_req", "ztest_en", "ztest_site2", "ztest_site1", "ztest_site0",
         *[f"sel{bit}" for bit in range(8)], "line_reset", "sample", "frame", "gain_low", "settle", "settle_inn",
         *[f"zsel{bit}" for bit in range(8)]]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Cells with no logic (the kit has no tap cell)
DROPPED = re.compile(r"^sg13g2_(fill_\d+|decap_\d+|antennanp)$")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bB][01])
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:=])
""", re.VERBOSE)
DECLARATIONS = {"input", "output", "inout", "wire"}


class NetlistError(Exception):
    pass


def default_library():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_LIBRARY


def plain(name):
    return name.lstrip("\\")


# SPICE LIBRARY
@dataclass
class Cell:
    ports: list
    inputs: set = field(default_factory=set)  # ports that reach transistor gates alone


def read_library(path):
    """Port order of every .subckt in a SPICE file, and which of its ports are inputs."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: SPICE library is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    cell = gates = channels = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) >= 2:
            cell = cells[words[1]] = Cell([word for word in words[2:] if "=" not in word])
            gates, channels = set(), set()
        elif keyword == ".ends" and cell is not None:
            cell.inputs = (gates - channels) & set(cell.ports)
            cell = None
        elif cell is not None and keyword[:1] in ("x", "m"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and re.search(r"[np]mos", nodes[-1], re.IGNORECASE):
                gates.add(nodes[1])
                channels.update((nodes[0], nodes[2]))
            else:
                channels.update(nodes[:-1])
    if not cells:
        raise NetlistError(f"{path}: no .subckt in the SPICE library")
    return cells


# VERILOG NETLIST
@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    widths: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            found.append((kind, value.rstrip() if kind == "escaped" else value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def fail(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise NetlistError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            self.fail("ends early")
        kind, value, _ = self.tokens[self.position]
        if expected is not None and value != expected:
            self.fail(f"expected '{expected}', found '{value}'")
        self.position += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            self.fail(f"expected a name, found '{value}'")
        return value

    def net(self):
        """A net, a bit of a vector, a one-bit constant or nothing."""
        kind, value = self.tokens[self.position][:2] if self.position < len(self.tokens) else (None, None)
        if value == ")":
            return None
        self.position += 1
        if kind == "constant":
            return f"1'b{value[-1]}"
        if kind not in ("name", "escaped"):
            self.fail(f"expected a net, found '{value}'")
        if self.peek() == "[":
            self.take("[")
            _, bit = self.take()
            if not bit.isdigit():
                self.fail(f"bit select '{bit}' is no number")
            self.take("]")
            return f"{value}[{bit}]"
        return value

    def module(self):
        self.take("module")
        module = Module(self.identifier(), [])
        self.take("(")
        while self.peek() != ")":
            module.ports.append(self.identifier())
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while self.peek() != "endmodule":
            if self.peek() is None:
                self.fail("no endmodule")
            self.item(module)
        self.take("endmodule")
        return module

    def item(self, module):
        kind, value = self.take()
        if value in DECLARATIONS:
            bits = None
            if self.peek() == "[":
                self.take("[")
                _, high = self.take()
                self.take(":")
                _, low = self.take()
                self.take("]")
                if not (high.isdigit() and low.isdigit()):
                    self.fail("vector range is no pair of numbers")
                bits = (int(high), int(low))
            while True:
                name = self.identifier()
                if value != "wire" or bits:
                    module.widths.setdefault(name, bits)
                _, separator = self.take()
                if separator == ";":
                    break
                if separator != ",":
                    self.fail(f"expected ',' or ';', found '{separator}'")
        elif value == "assign":
            left = self.net()
            self.take("=")
            right = self.net()
            self.take(";")
            if left is None or right is None:
                self.fail("assign without two nets")
            module.aliases.append((left, right))
        elif kind in ("name", "escaped"):
            line = self.tokens[self.position - 1][2]
            instance = Instance(value, self.identifier(), {}, line)
            self.take("(")
            while self.peek() != ")":
                self.take(".")
                pin = self.identifier()
                self.take("(")
                if pin in instance.pins:
                    self.fail(f"pin {pin} of {instance.name} is connected twice")
                instance.pins[pin] = self.net()
                self.take(")")
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
            self.take(";")
            module.instances.append(instance)
        else:
            self.fail(f"unexpected '{value}'")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: gate netlist is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{path}: gate netlist is empty")
    parser = Parser(text, path)
    if not parser.tokens:
        raise NetlistError(f"{path}: gate netlist holds no Verilog")
    module = parser.module()
    if parser.peek() is not None:
        parser.fail("more than one module; the gate netlist must be flat")
    if not module.instances:
        raise NetlistError(f"{path}: module {module.name} has no cell instances")
    return module


# CONVERSION
def port_bits(module, path):
    """SPICE name of each port bit: sel[3] becomes sel3."""
    bits = {}
    for port in module.ports:
        if port not in module.widths:
            raise NetlistError(f"{path}: port {port} has no direction")
        width = module.widths[port]
        if width is None:
            bits[port] = plain(port)
        else:
            high, low = width
            for bit in range(min(high, low), max(high, low) + 1):
                bits[f"{port}[{bit}]"] = f"{plain(port)}{bit}"
    return bits


class Names:
    """Legal, distinct SPICE names for Verilog nets and instances."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}
        self.given = {}

    def __call__(self, name):
        if name not in self.given:
            base = re.sub(r"[^A-Za-z0-9_]", "_", plain(name)) or "n"
            candidate, count = base, 1
            while candidate.lower() in self.used:
                count += 1
                candidate = f"{base}_{count}"
            self.used.add(candidate.lower())
            self.given[name] = candidate
        return self.given[name]


def convert(netlist, library=None, subckt=SUBCKT, ports=PORTS):
    """The gate netlist as a SPICE subcircuit of the kit's standard cells."""
    netlist = Path(netlist)
    cells = read_library(library or default_library())
    module = read_netlist(netlist)

    bits = port_bits(module, netlist)
    if sorted(bits.values()) != sorted(ports):
        raise NetlistError(f"{netlist}: ports {' '.join(sorted(bits.values()))} differ from {' '.join(sorted(ports))}")
    nets = {**bits, **CONSTANTS}
    names = Names([*ports, *SUPPLIES.values()])
    labels = Names([])

    # Assigns join nets, a port's name winning
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        left, right = root(left), root(right)
        if left != right:
            keep, drop = (left, right) if left in nets else (right, left)
            if drop in nets:
                raise NetlistError(f"{netlist}: assign joins ports or supplies {keep} and {drop}")
            parent[drop] = keep

    def node(net, instance):
        net = root(net)
        if module.widths.get(net):
            raise NetlistError(f"{netlist}:{instance.line}: {instance.name} connects the whole vector {net} to one pin")
        return nets[net] if net in nets else names(net)

    lines = [f"* Generated by krespike.gatenetlist from {netlist.name}", f".subckt {subckt} {' '.join(ports)} vdd vss"]
    kept = 0
    for instance in module.instances:
        if DROPPED.match(instance.cell):
            continue
        if instance.cell not in cells:
            raise NetlistError(f"{netlist}:{instance.line}: cell {instance.cell} is not in the SPICE library")
        order = cells[instance.cell].ports
        extra = set(instance.pins) - set(order)
        if extra:
            raise NetlistError(f"{netlist}:{instance.line}: {instance.cell} has no pin {', '.join(sorted(extra))}")
        label = labels("X" + plain(instance.name))
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif instance.pins.get(pin) is None and pin in cells[instance.cell].inputs:
                raise NetlistError(f"{netlist}:{instance.line}: {instance.name} leaves input {pin} of {instance.cell} open")
            elif instance.pins.get(pin) is None:
                connections.append(names(f"{instance.name}_{pin}_open"))
            else:
                connections.append(node(instance.pins[pin], instance))
        lines.append(f"{label} {' '.join(connections)} {instance.cell}")
        kept += 1
    if not kept:
        raise NetlistError(f"{netlist}: no logic cell left once fill, decap and antenna cells are dropped")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate netlist as a SPICE subcircuit of the kit's cells.")
    parser.add_argument("netlist", type=Path, help="the flow's gate netlist, for example 6_final.v")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--library", type=Path, default=None, help="the kit's standard-cell SPICE")
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.netlist, arguments.library)
    except NetlistError as error:
        print(f"gatenetlist: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.output.with_name(arguments.output.name + ".partial")
    partial.write_text(text)
    partial.replace(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
