#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"1": "sg13g2_tiehi", "0": "sg13g2_tielo"}


class NetlistError(Exception):
    pass


# CELL LIBRARY

def read_cell_pins(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines before looking for .subckt cards.
    text = re.sub(r"\n[ \t]*\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field]
            pins[fields[1].lower()] = names
    if not pins:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return pins


# YOSYS MODULE

def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    return modules[top]


def rtl_source(module, top):
    source = module.get("attributes", {}).get("src", "")
    files = []
    for location in source.split("|"):
        name = location.rsplit(":", 1)[0] if ":" in location else location
        if name and name not in files:
            files.append(name)
    if not files:
        raise NetlistError(f"module {top} carries no src attribute to name its RTL")
    return ", ".join(files)


def hdl_index(wire, position):
    width = len(wire["bits"])
    offset = wire.get("offset", 0)
    if wire.get("upto", 0):
        return offset + width - 1 - position
    return offset + position


def bit_names(name, wire):
    if len(wire["bits"]) == 1:
        return [(wire["bits"][0], name)]
    return [(bit, f"{name}{hdl_index(wire, position)}")
            for position, bit in enumerate(wire["bits"])]


# NET NAMES

class Nets:
    def __init__(self):
        self.names = {}
        self.taken = set()

    def claim(self, candidate, exact=False):
        if exact and candidate.lower() in self.taken:
            raise NetlistError(f"net name {candidate} is used twice")
        name = candidate
        suffix = 1
        while name.lower() in self.taken:
            name = f"{candidate}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        return name

    def name(self, bit):
        if bit not in self.names:
            self.names[bit] = self.claim(f"net{bit}")
        return self.names[bit]


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


# NETLIST

def build_netlist(module, top, port_order, cell_pins):
    ports = module.get("ports", {})
    missing = [name for name in port_order if name not in ports]
    extra = [name for name in ports if name not in port_order]
    if missing or extra or len(set(port_order)) != len(port_order):
        raise NetlistError(
            f"port list {' '.join(port_order)} does not match the ports of {top} "
            f"({' '.join(ports)})")
    if any(name.upper() in SUPPLIES for name in port_order):
        raise NetlistError(f"{top} has a port named like a supply")

    nets = Nets()
    for supply in SUPPLIES:
        nets.claim(supply)

    subckt_pins = []
    port_constants = []
    for name in port_order:
        for bit, pin in bit_names(name, ports[name]):
            nets.claim(pin, exact=True)
            subckt_pins.append(pin)
            if isinstance(bit, str):
                if bit not in TIE_CELLS:
                    raise NetlistError(f"port bit {pin} of {top} is undefined ({bit})")
                port_constants.append((bit, pin))
            elif bit in nets.names:
                raise NetlistError(
                    f"ports {nets.names[bit]} and {pin} of {top} are one net; "
                    f"run insbuf in synthesis to separate them")
            else:
                nets.names[bit] = pin

    for name, wire in sorted(module.get("netnames", {}).items()):
        if wire.get("hide_name", 0) or name in ports:
            continue
        for bit, label in bit_names(sanitize(name), wire):
            if isinstance(bit, int) and bit not in nets.names:
                nets.names[bit] = nets.claim(label)

    instances = []
    shared_ties = {}

    def tie_instance(value, node):
        cell = TIE_CELLS[value]
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} not found in the cell library")
        outputs = [pin for pin in cell_pins[cell] if pin.upper() not in SUPPLIES]
        if len(outputs) != 1:
            raise NetlistError(f"cell {cell} does not have exactly one signal pin")
        nodes = [pin.upper() if pin.upper() in SUPPLIES else node for pin in cell_pins[cell]]
        instances.append((cell, nodes))

    def constant_node(value):
        if value not in shared_ties:
            shared_ties[value] = nets.claim(f"tie_{'hi' if value == '1' else 'lo'}")
            tie_instance(value, shared_ties[value])
        return shared_ties[value]

    for value, pin in port_constants:
        tie_instance(value, pin)

    for cell_name, cell in module.get("cells", {}).items():
        cell_type = cell["type"]
        if not cell_type.startswith("sg13g2_"):
            raise NetlistError(f"cell {cell_name} of {top} is {cell_type}, not a kit cell")
        if cell_type.lower() not in cell_pins:
            raise NetlistError(f"cell {cell_type} not found in the cell library")

        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        directions = {pin.upper(): way for pin, way in cell.get("port_directions", {}).items()}
        library_pins = cell_pins[cell_type.lower()]
        unknown = set(connections) - {pin.upper() for pin in library_pins}
        if unknown:
            raise NetlistError(
                f"pin {', '.join(sorted(unknown))} of {cell_type} not found in the cell library")

        nodes = []
        for pin in library_pins:
            key = pin.upper()
            if key in SUPPLIES:
                nodes.append(key)
                continue
            output = directions.get(key) == "output"
            bits = connections.get(key)
            if bits is None and not output:
                raise NetlistError(f"input {pin} of {cell_type} {cell_name} is unconnected")
            if bits is not None and len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")

            bit = bits[0] if bits else None
            if isinstance(bit, int):
                nodes.append(nets.name(bit))
            elif output:
                nodes.append(nets.claim(f"open_{key.lower()}"))
            elif bit in TIE_CELLS:
                nodes.append(constant_node(bit))
            else:
                raise NetlistError(f"pin {pin} of {cell_type} {cell_name} is undefined ({bit})")
        instances.append((cell_type.lower(), nodes))

    subckt_pins += list(SUPPLIES)
    return subckt_pins, instances


def write_netlist(path, top, rtl, subckt_pins, instances):
    lines = [f"* Generated by scripts/spice_from_yosys.py from {rtl}",
             f".subckt {top} {' '.join(subckt_pins)}"]
    for number, (cell, nodes) in enumerate(instances):
        lines.append(f"X{number} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")

    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    partial = f"{path}.partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def main():
    parser = argparse.ArgumentParser(
        description="Write a kit-cell SPICE subcircuit from a mapped Yosys JSON netlist.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", required=True, nargs="+",
                        help="module ports in subcircuit order, buses expanded bit 0 first")
    parser.add_argument("--cells", required=True, help="kit standard cell SPICE library")
    args = parser.parse_args()

    try:
        cell_pins = read_cell_pins(args.cells)
        module = read_module(args.json, args.top)
        rtl = rtl_source(module, args.top)
        subckt_pins, instances = build_netlist(module, args.top, args.ports, cell_pins)
        write_netlist(args.output, args.top, rtl, subckt_pins, instances)
    except NetlistError as error:
        sys.exit(f"spice_from_yosys: {args.top}: {error}")

    print(f"{args.output}: {len(instances)} cells")


if __name__ == "__main__":
    main()
