#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

usage: gates_to_spice.py NETLIST.json TOP CELLS.spice SUBCKT OUT.spice
"""
import json
import sys


def kit_pins(path):
    pins, name = {}, None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                pins[name] = words[2:]
            elif words[0] == "+" and name:
                pins[name] += words[1:]
            elif not words[0].startswith("*"):
                name = None
    return pins


def main(netlist, top, cells, subckt, out):
    module = json.load(open(netlist))["modules"][top]
    pins = kit_pins(cells)

    # ports, msb first, flattened to plain names
    names, ports = {}, ["VDD", "VSS"]
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for i in reversed(range(len(bits))):
            name = port if len(bits) == 1 else f"{port}{offset + i}"
            if not isinstance(bits[i], int) or bits[i] in names:
                sys.exit(f"{name}: port bit is a constant or shares a net, rerun insbuf")
            names[bits[i]] = name
            ports.append(name)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left in the netlist, rerun hilomap")
        return names.get(bit, f"n{bit}")

    lines = [f"* {top} mapped to sg13g2_stdcell by Yosys, written by gates_to_spice.py",
             f".subckt {subckt} " + " ".join(ports)]
    for index, (cell, info) in enumerate(sorted(module["cells"].items())):
        kind = info["type"]
        if kind not in pins:
            sys.exit(f"{cell}: {kind} is not a kit cell")
        wires = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                wires.append(pin)
            elif pin in info["connections"]:
                wires.append(net(info["connections"][pin][0]))
            else:
                wires.append(f"open{index}_{pin}")
        lines.append(f"X{index} " + " ".join(wires) + f" {kind}")
    lines.append(f".ends {subckt}")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])
