#!/usr/bin/env python3
"""Write the synthesised wake_seq (Yosys JSON) as a SPICE subcircuit on the kit's cells."""

import argparse
import json
import re
import sys

TOP_PINS = ["clk", "rst_n", "en", "gain_low", "en_b", "en_s1", "en_s2", "step", "ready"]
SUPPLY_NODES = {"VDD": "vddd", "VSS": "vss"}


def fail(message):
    sys.exit(f"netlist_spice: {message}")


def read_kit_pins(path):
    """Pin order of every .subckt in the kit's netlist, continuation lines included."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no .subckt found in {path}")
    return pins


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the mapped design")
    parser.add_argument("kit_spice", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="wake_seq")
    args = parser.parse_args()

    kit_pins = read_kit_pins(args.kit_spice)
    with open(args.netlist) as handle:
        design = json.load(handle)
    if args.top not in design.get("modules", {}):
        fail(f"module {args.top} missing from {args.netlist}")
    module = design["modules"][args.top]

    # Port nodes
    if list(module["ports"]) != TOP_PINS:
        fail(f"ports {list(module['ports'])} differ from {TOP_PINS}")
    nodes = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            fail(f"port {port} is {len(info['bits'])} bits wide")
        bit = info["bits"][0]
        if bit in nodes:
            fail(f"ports {nodes[bit]} and {port} share one net, so insbuf did not run")
        nodes[bit] = port

    # Internal nodes, named after a visible net where there is one
    used = set(nodes.values()) | set(SUPPLY_NODES.values())
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in nodes:
                continue
            base = node_name(name) if not info["hide_name"] else f"n{bit}"
            if len(info["bits"]) > 1:
                base = f"{base}_{index}"
            candidate = base
            while candidate in used:
                candidate = f"{base}_{bit}"
            nodes[bit] = candidate
            used.add(candidate)

    # Instances
    lines = [
        "* wake_seq on SG13G2 standard cells, written from the Yosys netlist",
        f".subckt {args.top} {' '.join(TOP_PINS)} {' '.join(SUPPLY_NODES.values())}",
    ]
    count = 0
    for name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            fail(f"cell {name} of type {cell_type} is not a kit subcircuit")
        pins = kit_pins[cell_type]
        signal_pins = [pin for pin in pins if pin not in SUPPLY_NODES]
        if set(pins) - set(signal_pins) != set(SUPPLY_NODES):
            fail(f"{cell_type} has pins {pins}, expected VDD and VSS among them")
        unknown = set(cell["connections"]) - set(signal_pins)
        if unknown:
            fail(f"{name} ({cell_type}) connects {sorted(unknown)}, which the kit's subcircuit lacks")
        count += 1
        instance = f"X{count}" if cell.get("hide_name", 1) else f"X{node_name(name)}"
        terminals = []
        for pin in pins:
            if pin in SUPPLY_NODES:
                terminals.append(SUPPLY_NODES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell["port_directions"].get(pin, "output") != "output":
                    fail(f"input {pin} of {name} ({cell_type}) is unconnected")
                terminals.append(f"{instance}_{pin}_open")
                continue
            if len(bits) != 1:
                fail(f"{name} pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                fail(f"{name} pin {pin} is tied to constant '{bit}': run hilomap")
            terminals.append(nodes[bit])
        lines.append(f"{instance} {' '.join(terminals)} {cell_type}")
    if count == 0:
        fail("the netlist holds no cells")
    lines += [".ends", ""]

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"netlist_spice: {count} cells written to {args.output}")


if __name__ == "__main__":
    main()
