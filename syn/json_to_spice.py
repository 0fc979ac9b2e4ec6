#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit"""

import argparse
import json
import re
import sys


def read_cells(path):
    orders = {}
    devices = {}
    cell = None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                orders[cell] = words[2:]
                devices[cell] = 0
            elif cell and words[0][0] in "MmXx":
                devices[cell] += 1
    return orders, devices


def port_node_names(ports, bus_prefix):
    names = {}
    for port, info in ports.items():
        bits = info["bits"]
        prefix = bus_prefix.get(port, port + "_")
        for index, bit in enumerate(bits):
            if bit in names:
                sys.exit(f"ports {names[bit]} and {port} share one net, buffer one of them")
            names[bit] = port if len(bits) == 1 else f"{prefix}{index}"
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="standard cell SPICE library, read for pin orders")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("--bus", action="append", default=[], help="bus=prefix renaming, e.g. slice_on=s")
    parser.add_argument("--power", default="VDD=vdd,VSS=vss")
    args = parser.parse_args()

    pin_orders, cell_devices = read_cells(args.cells)
    power = dict(item.split("=") for item in args.power.split(","))
    bus_prefix = dict(item.split("=") for item in args.bus)
    module = json.load(open(args.netlist))["modules"][args.top]

    # Name nodes
    names = port_node_names(module["ports"], bus_prefix)
    subckt_ports = args.ports.split()
    missing = set(names.values()) - set(subckt_ports)
    if missing:
        sys.exit(f"ports not in the subcircuit list: {sorted(missing)}")
    for bit_name in list(names.values()):
        if re.search(r"[\[\]]", bit_name):
            sys.exit(f"bracketed node name: {bit_name}")

    def node(bit):
        if isinstance(bit, str):
            sys.exit(f"constant {bit} left in the netlist, tie cells are missing")
        return names.get(bit, f"n{bit}")

    # Write instances
    lines = [f"* {args.top} gate netlist on sg13g2_stdcell", f".subckt {args.top} {' '.join(subckt_ports)}"]
    devices = 0
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pin_orders:
            sys.exit(f"cell {kind} not in {args.cells}")
        nodes = []
        for pin in pin_orders[kind]:
            if pin in power:
                nodes.append(power[pin])
            elif pin in cell["connections"]:
                nodes.append(node(cell["connections"][pin][0]))
            else:
                nodes.append(f"unconnected_{index}_{pin.lower()}")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        devices += cell_devices[kind]
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{args.output}: {len(module['cells'])} cells, {devices} transistors")


if __name__ == "__main__":
    main()
