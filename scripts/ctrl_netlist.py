#!/usr/bin/env python3
"""Routed lk_ctrl to a SPICE subcircuit of kit cells with its extracted net capacitance."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# Tokens of the flow's structural Verilog
VERILOG_TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bdhoBDHO][0-9a-fA-FxzXZ_]+)|(\d+)|(\S)")
# Port declarations of the kit's Verilog models
KIT_MODULE = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;(.*?)^\s*endmodule", re.MULTILINE | re.DOTALL)
KIT_OUTPUT = re.compile(r"^\s*output\s+(?:reg\s+)?([\w\s,]+);", re.MULTILINE)
# Capacitance units of SPEF
SPEF_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(ValueError):
    """A design that cannot be written as a kit netlist."""


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    return cells / "spice/sg13g2_stdcell.spice", cells / "verilog/sg13g2_stdcell.v"


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such {what}")
    return path.read_text()


def read_kit_pins(path):
    """Map each .subckt of a SPICE file to its pin list."""
    pins = {}
    for line in read_file(path, "kit netlist").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def read_kit_outputs(path):
    """Map each module of the kit's Verilog to its output pins."""
    outputs = {}
    for name, _, body in KIT_MODULE.findall(read_file(path, "kit Verilog")):
        outputs[name] = {pin.strip() for group in KIT_OUTPUT.findall(body) for pin in group.split(",") if pin.strip()}
    if not outputs:
        raise NetlistError(f"{path}: no module found")
    return outputs


# Routed Verilog

def verilog_tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    tokens = []
    for match in VERILOG_TOKEN.finditer(text):
        escaped, word, constant, number, symbol = match.groups()
        if escaped is not None:
            tokens.append(("name", escaped))
        elif word is not None:
            tokens.append(("name", word))
        elif constant is not None:
            tokens.append(("constant", constant))
        elif number is not None:
            tokens.append(("number", number))
        else:
            tokens.append(("symbol", symbol))
    return tokens


class Parser:
    """Reader of the one flat module that OpenROAD's write_verilog gives."""

    def __init__(self, text, source):
        self.tokens = verilog_tokens(text)
        self.position = 0
        self.source = source

    def error(self, message):
        shown = " ".join(value for _, value in self.tokens[self.position:self.position + 6])
        raise NetlistError(f"{self.source}: {message} at '{shown}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            self.error(f"expected {value or kind}")
        self.position += 1
        return token[1]

    def range(self):
        """An optional [high:low], as the bits low to high."""
        if self.peek() != ("symbol", "["):
            return None
        self.take("symbol", "[")
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        return list(range(min(high, low), max(high, low) + 1))

    def net(self):
        """One bit of a net, as its name with any index."""
        kind, value = self.peek()
        if kind == "constant":
            self.error("constant on a pin")
        name = self.take("name")
        if self.peek() == ("symbol", "["):
            self.take("symbol", "[")
            index = self.take("number")
            self.take("symbol", "]")
            return f"{name}[{index}]"
        return name

    def module(self, top):
        self.take("name", "module")
        name = self.take("name")
        if name != top:
            self.error(f"module {name} is not {top}")
        self.take("symbol", "(")
        while self.peek() != ("symbol", ")"):
            self.take("name")
            if self.peek() == ("symbol", ","):
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")

        ports, wires, cells = {}, set(), []
        while self.peek() != ("name", "endmodule"):
            keyword = self.peek()[1]
            if keyword in ("input", "output", "wire"):
                self.take()
                bits = self.range()
                names = [self.take("name")]
                while self.peek() == ("symbol", ","):
                    self.take("symbol", ",")
                    names.append(self.take("name"))
                self.take("symbol", ";")
                for declared in names:
                    expanded = [declared] if bits is None else [f"{declared}[{bit}]" for bit in bits]
                    if keyword == "wire":
                        wires.update(expanded)
                    else:
                        ports[declared] = (keyword, expanded)
            elif keyword == "assign":
                self.error("assign is not supported")
            else:
                cells.append(self.cell())
        self.take("name", "endmodule")
        return ports, wires, cells

    def cell(self):
        kind = self.take("name")
        instance = self.take("name")
        self.take("symbol", "(")
        connections = {}
        while self.peek() != ("symbol", ")"):
            self.take("symbol", ".")
            pin = self.take("name")
            self.take("symbol", "(")
            net = None if self.peek() == ("symbol", ")") else self.net()
            self.take("symbol", ")")
            if pin in connections:
                self.error(f"pin {pin} of {instance} connected twice")
            connections[pin] = net
            if self.peek() == ("symbol", ","):
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")
        return instance, kind, connections


def read_verilog(path, top):
    parser = Parser(read_file(path, "routed netlist"), path)
    if parser.peek()[0] == "end":
        raise NetlistError(f"{path}: empty netlist")
    return parser.module(top)


# SPEF

def spef_name(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance in farads of every net of a SPEF file."""
    text = read_file(path, "SPEF")
    unit = None
    names = {}
    totals = {}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{path}:{number}: unreadable capacitance unit {line.strip()!r}")
            unit = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif words[0] in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif words[0] == "*D_NET":
            if unit is None:
                raise NetlistError(f"{path}:{number}: net before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: unreadable line {line.strip()!r}")
            net = names.get(words[1], words[1]) if words[1].startswith("*") else spef_name(words[1])
            if net.startswith("*"):
                raise NetlistError(f"{path}:{number}: {words[1]} is not in the name map")
            try:
                total = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitance {words[2]!r} is not a number") from None
            if not math.isfinite(total) or total < 0:
                raise NetlistError(f"{path}:{number}: capacitance {words[2]} of {net}")
            if net in totals:
                raise NetlistError(f"{path}:{number}: net {net} given twice")
            totals[net] = total
            section = "*D_NET"
        elif section == "*NAME_MAP" and words[0].startswith("*"):
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: unreadable name map line {line.strip()!r}")
            names[words[0]] = spef_name(words[1])
    if unit is None or not totals:
        raise NetlistError(f"{path}: no *C_UNIT or no *D_NET")
    if section != "*END":
        raise NetlistError(f"{path}: ends inside a net, not with *END")
    return totals


# SPICE

def clean_name(name):
    # A node may not start with a digit, since 0 and its kin would be ground
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return name if name and not name[0].isdigit() else f"n{name}"


class NodeNames:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, taken=()):
        self.by_net = {}
        self.taken = {"0", "gnd"} | {name.lower() for name in taken}

    def claim(self, name):
        candidate = name
        count = 1
        while candidate.lower() in self.taken:
            candidate = f"{name}_{count}"
            count += 1
        self.taken.add(candidate.lower())
        return candidate

    def add(self, net, name):
        if net not in self.by_net:
            self.by_net[net] = self.claim(name)
        return self.by_net[net]


def port_nodes(ports, order, names):
    """Name the bits of each port in the given order, LSB first."""
    missing = [port for port in order if port not in ports]
    if missing:
        raise NetlistError(f"port {', '.join(missing)} is missing from the design")
    extra = [port for port in ports if port not in order]
    if extra:
        raise NetlistError(f"port {', '.join(extra)} is not in the port order")
    nodes = []
    for port in order:
        bits = ports[port][1]
        for index, net in enumerate(bits):
            name = port if len(bits) == 1 and net == port else f"{port}{index}"
            if name.upper() in SUPPLIES:
                raise NetlistError(f"port {name} clashes with a supply")
            nodes.append(names.add(net, name))
    return nodes


def format_farads(value):
    return f"{value * 1e15:.4f}f"


def netlist(verilog_path, spef_path, order, top="lk_ctrl", kit_spice=None, kit_verilog=None):
    """Return the SPICE text of the routed module with its ports in the given order."""
    default_spice, default_verilog = kit_paths() if kit_spice is None or kit_verilog is None else (None, None)
    kit_spice = Path(kit_spice or default_spice)
    kit_pins = read_kit_pins(kit_spice)
    kit_outputs = read_kit_outputs(kit_verilog or default_verilog)
    ports, wires, cells = read_verilog(verilog_path, top)
    totals = read_spef(spef_path)

    names = NodeNames(SUPPLIES)
    port_list = port_nodes(ports, order, names)
    declared = set(wires) | {net for _, bits in ports.values() for net in bits}

    lines, instances, used = [], set(), set()
    for instance, kind, connections in cells:
        if kind not in kit_pins:
            raise NetlistError(f"cell {instance} is a {kind}, which the kit netlist does not have")
        pins = [pin for pin in kit_pins[kind] if pin not in SUPPLIES]
        extra = [pin for pin in connections if pin not in pins]
        if extra:
            raise NetlistError(f"cell {instance} ({kind}) connects {', '.join(extra)}, which the kit cell lacks")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            net = connections.get(pin)
            if net is None:
                if pin not in kit_outputs.get(kind, ()):
                    raise NetlistError(f"cell {instance} ({kind}) leaves its input {pin} open")
                nodes.append(names.claim(f"open_{clean_name(instance)}_{pin}"))
                continue
            if net not in declared:
                raise NetlistError(f"cell {instance} pin {pin} is on {net}, which is not declared")
            used.add(net)
            nodes.append(names.add(net, clean_name(net)))
        base = "X" + clean_name(instance)
        name = base
        count = 1
        while name.lower() in instances:
            name = f"{base}_{count}"
            count += 1
        instances.add(name.lower())
        lines.append(f"{name} {' '.join(nodes)} {kind}")

    # Lump each net's extracted capacitance to VSS
    # A net of the netlist that the extraction lacks, or the reverse, means that the
    # SPEF belongs to another netlist.
    nets = used | {net for _, bits in ports.values() for net in bits}
    missing = sorted(nets - set(totals))
    if missing:
        raise NetlistError(f"{spef_path}: no capacitance for {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    unknown = sorted(set(totals) - nets)
    if unknown:
        raise NetlistError(f"{spef_path}: nets not in {verilog_path}: {', '.join(unknown[:5])}")
    capacitors = []
    capacitor_names = NodeNames()
    for net in sorted(nets, key=lambda net: names.by_net.get(net) or clean_name(net)):
        node = names.add(net, clean_name(net))
        capacitors.append(f"{capacitor_names.claim('C' + node)} {node} VSS {format_farads(totals[net])}")

    header = [
        f"* {top}, written by scripts/ctrl_netlist.py from {Path(verilog_path).name} and {Path(spef_path).name}",
        f".include {kit_spice.resolve()}",
        "",
        f".subckt {top} {' '.join(port_list)} {' '.join(SUPPLIES)}",
    ]
    return "\n".join(header + lines + ["", "* Extracted net capacitance"] + capacitors + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed netlist from the flow (6_final.v)")
    parser.add_argument("spef", help="the flow's extraction of it (6_final.spef)")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order, buses by base name")
    parser.add_argument("--top", default="lk_ctrl")
    args = parser.parse_args(argv)

    try:
        print(f"ctrl_netlist: reading {args.verilog} and {args.spef}")
        text = netlist(args.verilog, args.spef, args.ports.split(), args.top)
    except NetlistError as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("X"))
    capacitors = [float(line.split()[-1][:-1]) for line in text.splitlines() if line.startswith("C")]
    print(f"ctrl_netlist: wrote {args.spice} with {cells} cells and {len(capacitors)} nets, "
          f"{sum(capacitors):.1f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
