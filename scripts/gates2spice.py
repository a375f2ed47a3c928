#!/usr/bin/env python3
"""Types a Yosys JSON gate netlist out as a SPICE subcircuit of the kit's standard cells."""

import json
import re
import sys
from pathlib import Path


def kit_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = f"{name}{index}" if len(port["bits"]) > 1 else name
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                plain = re.sub(r"\W", "_", name).strip("_")
                names[bit] = f"n_{plain}{index if len(net['bits']) > 1 else ''}"
    return names


def subcircuit(netlist, top, kit):
    module = netlist["modules"][top]
    names = bit_names(module)
    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    lines = [f".subckt {top} " + " ".join(ports + ["vdd", "vss"])]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{instance}: {kind} is not a kit cell")
        nodes = []
        for pin in kit[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                sys.exit(f"{instance}: pin {pin} of {kind} is not connected")
        lines.append(f"xg{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, top, kit_spice, target = sys.argv[1:5]
    text = subcircuit(json.loads(Path(source).read_text()), top, kit_ports(kit_spice))
    Path(target).write_text(f"* {top}, typed out by scripts/gates2spice.py from the Yosys netlist\n" + text)
