#!/usr/bin/env python3
"""Write the sequencer's routed netlist, read by Yosys, as a SPICE subcircuit of the kit's hd cells."""

import argparse
import json
import re
import sys

TOP = "lumba_seq"
NAME = "lumba_seq_cells"
PORTS = {"clk": "CLK", "rst_n": "RST_N", "pd": "PD", "lp": "LP", "bias_en": "BIAS_EN",
         "connect": "CONNECT", "release_hold": "RELEASE", "full": "FULL", "ready": "READY"}
INPUTS = ("clk", "rst_n", "pd", "lp")
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSA", "VNB": "VSSA"}
CONSTANTS = {"0": "VSSA", "1": "VDDD"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (pins, lines)} for every .subckt of a kit SPICE file."""
    cells = {}
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cells ({error})") from None
    index = 0
    while index < len(lines):
        if not lines[index].lower().startswith(".subckt"):
            index += 1
            continue
        start = index
        header = lines[index].split()
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise NetlistError(f"{path}: .subckt {header[1]} has no .ends")
        cells[header[1]] = (header[2:], lines[start:index + 1])
        index += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def net_names(module):
    """Name every bit: ports by their pin name, then a readable net name."""
    names = {}
    for port, pin in PORTS.items():
        if port not in module["ports"]:
            raise NetlistError(f"port {port} is missing from the netlist")
        direction = "input" if port in INPUTS else "output"
        if module["ports"][port].get("direction") != direction:
            raise NetlistError(f"port {port} is not an {direction}")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"port {port} is not one net")
        if bits[0] in names:
            raise NetlistError(f"ports {names[bits[0]]} and {pin} are one net")
        names[bits[0]] = pin
    extra = set(module["ports"]) - set(PORTS)
    if extra:
        raise NetlistError(f"unexpected ports {sorted(extra)}")

    # plain names before hierarchical ones, shorter before longer
    netnames = sorted(module["netnames"].items(), key=lambda item: ("." in item[0], len(item[0]), item[0]))
    for name, net in netnames:
        if net["hide_name"]:
            continue
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = name if len(net["bits"]) == 1 else f"{name}_{position}"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)

    used = {}
    for bit, name in names.items():
        if name.lower() in used:
            raise NetlistError(f"nets {used[name.lower()]} and {bit} are both named {name}")
        used[name.lower()] = bit
    return names


def convert(netlist_path, kit_path):
    try:
        with open(netlist_path) as stream:
            design = json.load(stream)
        module = design["modules"][TOP]
        cells = module["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{netlist_path}: not a Yosys JSON netlist of {TOP} ({error})") from None
    kit = read_kit(kit_path)
    names = net_names(module)

    # a constant ties straight to a rail, as a tie cell would
    def net(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"undefined value {bit!r} on a pin")
        return names.get(bit, f"n{bit}")

    # an output left open gets a node of its own, as the tie cell's unused HI
    def open_output(kind, pin):
        box = design["modules"].get(kind, {}).get("ports", {})
        return box.get(pin, {}).get("direction") == "output"

    used = {name.lower() for name in names.values()}
    instances = []
    loads = {port: 0 for port in PORTS}
    for number, (label, cell) in enumerate(cells.items(), start=1):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {kind} ({label}) is not in {kit_path}")
        pins, _ = kit[kind]
        connections = cell["connections"]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"cell {kind} ({label}) has no pins {sorted(unknown)}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin, [])
            if not bits and open_output(kind, pin):
                node = f"open{number}_{pin}"
                if node.lower() in used:
                    raise NetlistError(f"open pin {pin} of {kind} ({label}) clashes with net {node}")
                used.add(node.lower())
                nodes.append(node)
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} ({label}) is unconnected")
            nodes.append(net(bits[0]))
            for port, pin_name in PORTS.items():
                if nodes[-1] == pin_name:
                    loads[port] += 1
        instances.append(f"X{number} {' '.join(nodes)} {kind}")

    for port, count in loads.items():
        if count == 0:
            raise NetlistError(f"port {port} reaches no cell")
    if loads["clk"] != 1:
        raise NetlistError(f"clk reaches {loads['clk']} cell pins, not exactly one")

    kinds = sorted({cell["type"] for cell in cells.values()})
    lines = [f"* {NAME}, generated by scripts/seq_cells.py from {netlist_path}",
             f"* with the cells copied from {kit_path}; do not edit",
             f".subckt {NAME} {' '.join(PORTS.values())} VDDD VSSA",
             *instances,
             ".ends", ""]
    for kind in kinds:
        lines += kit[kind][1] + [""]
    return "\n".join(lines), len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of lumba_seq's routed netlist on the kit's cell boxes")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        text, count = convert(arguments.netlist, arguments.kit)
    except NetlistError as error:
        sys.exit(f"seq_cells: {error}")
    with open(arguments.output, "w") as stream:
        stream.write(text)
    print(f"seq_cells: {count} cells in {arguments.output}")


if __name__ == "__main__":
    main()
