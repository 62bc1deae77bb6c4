#!/usr/bin/env python3
"""Yosys JSON to a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    """A design that cannot be written as a kit netlist."""


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_kit_pins(path):
    """Map each .subckt of a SPICE file to its pin list."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such kit netlist")
    pins = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def read_module(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from None
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict) or not all(key in module for key in ("ports", "cells", "netnames")):
        raise NetlistError(f"{path}: no module {top} with ports, cells and netnames")
    for cell_name, cell in module["cells"].items():
        if "type" not in cell or "connections" not in cell:
            raise NetlistError(f"{path}: cell {cell_name} has no type or connections")
    return module


def clean_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return name or "n"


class NodeNames:
    """Unique SPICE node names, compared without case as ngspice does."""

    def __init__(self):
        self.by_bit = {}
        self.taken = {"0", "gnd"} | {supply.lower() for supply in SUPPLIES}

    def claim(self, name):
        candidate = name
        count = 1
        while candidate.lower() in self.taken:
            candidate = f"{name}_{count}"
            count += 1
        self.taken.add(candidate.lower())
        return candidate

    def add(self, bit, name):
        if bit not in self.by_bit:
            self.by_bit[bit] = self.claim(name)
        return self.by_bit[bit]


def port_nodes(module, order, names):
    """Name the bits of each port in the given order, LSB first."""
    ports = module["ports"]
    missing = [port for port in order if port not in ports]
    if missing:
        raise NetlistError(f"port {', '.join(missing)} is missing from the design")
    extra = [port for port in ports if port not in order]
    if extra:
        raise NetlistError(f"port {', '.join(extra)} is not in the port order")

    nodes = []
    for port in order:
        bits = ports[port]["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} bit {index} is the constant {bit}")
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in names.by_bit:
                raise NetlistError(f"port {name} shares its net with {names.by_bit[bit]}")
            if name.upper() in SUPPLIES:
                raise NetlistError(f"port {name} clashes with a supply")
            nodes.append(names.add(bit, name))
    return nodes


def name_nets(module, names):
    for netname, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names.add(bit, clean_name(netname if len(bits) == 1 else f"{netname}_{index}"))


def cell_lines(module, kit_pins, names):
    lines = []
    instances = set()
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit does not have")
        connections = cell["connections"]
        pins = [pin for pin in kit_pins[kind] if pin not in SUPPLIES]
        missing = [pin for pin in pins if pin not in connections]
        if missing:
            raise NetlistError(f"cell {cell_name} ({kind}) has no connection on {', '.join(missing)}")
        extra = [pin for pin in connections if pin not in pins]
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) connects {', '.join(extra)}, which the kit cell lacks")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {cell_name} pin {pin} is tied to the constant {bit}; map constants to tie cells")
            nodes.append(names.add(bit, f"n{bit}"))

        base = "X" + (clean_name(cell_name) if not cell.get("hide_name", 1) else f"c{number}")
        instance = base
        count = 1
        while instance.lower() in instances:
            instance = f"{base}_{count}"
            count += 1
        instances.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    return lines


def netlist(json_path, order, top="lk_ctrl", kit_path=None):
    """Return the SPICE text of module top with its ports in the given order."""
    kit_path = Path(kit_path) if kit_path else kit_spice_path()
    kit_pins = read_kit_pins(kit_path)
    module = read_module(json_path, top)
    names = NodeNames()
    ports = port_nodes(module, order, names)
    name_nets(module, names)
    cells = cell_lines(module, kit_pins, names)

    header = [
        f"* {top}, generated by scripts/ctrl_netlist.py from {Path(json_path).name}",
        f".include {kit_path.resolve()}",
        "",
        f".subckt {top} {' '.join(ports)} {' '.join(SUPPLIES)}",
    ]
    return "\n".join(header + cells + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by write_json")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order, buses by base name")
    parser.add_argument("--top", default="lk_ctrl")
    parser.add_argument("--kit", help="kit standard cell SPICE (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        print(f"ctrl_netlist: reading {args.json}")
        text = netlist(args.json, args.ports.split(), args.top, args.kit)
    except NetlistError as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"ctrl_netlist: wrote {args.spice} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
