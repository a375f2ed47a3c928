#!/usr/bin/env python3
"""Writes one subcircuit of kit standard cells from a SPICE netlist as a structural Verilog module.

usage: spice2v.py NETLIST SUBCKT OUT.v
"""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = {"VDD": "1'b1", "VSS": "1'b0"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*$")
KEYWORDS = set("""always and assign begin buf bufif0 bufif1 case casex casez cmos deassign default defparam
disable edge else end endcase endfunction endmodule endprimitive endspecify endtable endtask event for
force forever fork function highz0 highz1 if initial inout input integer join large macromodule medium
module nand negedge nmos nor not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
pulldown pullup rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared
small specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0
tri1 triand trior trireg vectored wait wand weak0 weak1 while wire wor xnor xor logic bit byte int
shortint longint type struct union enum interface package class program property sequence""".split())


class Failed(Exception):
    pass


def kit_pins(path):
    """Pin order of every kit cell, from its transistor netlist."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1].lower()] = words[2:]
    return pins


def kit_outputs(path):
    """Output and inout pins of every kit cell, from its Verilog model."""
    outputs = {}
    text = re.sub(r"//.*", "", Path(path).read_text())
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S):
        declared = set()
        for names in re.findall(r"\b(?:output|inout)\b([^;]*);", match[3]):
            declared.update(word for word in re.split(r"[\s,]+", names) if word and word not in ("reg", "wire"))
        outputs[match[1].lower()] = declared
    return outputs


def logical_lines(path):
    """Joins continuation lines and drops comments, keeping the first physical line's number."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r"\s;|\s\$\s|^\$", raw)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Failed(f"line {number}: continuation with nothing before it")
            lines[-1][1].extend(stripped[1:].split())
            continue
        lines.append((number, stripped.split()))
    return lines


def read_subckt(path, name):
    """Ports and instances (name, nodes, cell) of the one subcircuit called name."""
    found = None
    inside = False
    for number, words in logical_lines(path):
        keyword = words[0].lower()
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                if found is not None:
                    raise Failed(f"line {number}: subcircuit {name} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                found = (ports, [])
                inside = True
            continue
        if keyword == ".ends":
            inside = False
        elif keyword.startswith("x") and len(words) >= 2:
            nodes = [word for word in words[1:] if "=" not in word]
            found[1].append((words[0], nodes[:-1], nodes[-1], number))
        else:
            raise Failed(f"line {number}: cannot read inside subcircuit {name}: {' '.join(words)}")
    if found is None:
        raise Failed(f"no subcircuit {name} in {path}")
    if inside:
        raise Failed(f"subcircuit {name} has no .ends")
    return found


def split_bit(net):
    """Splits a[3], a<3> or a3 into its name and index; the last form is only a candidate."""
    match = re.fullmatch(r"(.+?)[\[<](\d+)[\]>]", net)
    if match:
        return match[1], int(match[2]), True
    match = re.fullmatch(r"(.*?[A-Za-z_])(\d+)", net)
    if match:
        return match[1], int(match[2]), False
    return net, None, False


def escape(name):
    if IDENTIFIER.match(name) and name not in KEYWORDS:
        return name
    return "\\" + name + " "


def convert(netlist, name, pins, outputs):
    ports, instances = read_subckt(netlist, name)
    ports = [port.lower() for port in ports]

    # cells and supplies
    constant = {}
    driven = set()
    connections = []
    for instance, nodes, cell, number in instances:
        cell = cell.lower()
        if cell not in pins:
            raise Failed(f"line {number}: {instance} is a {cell}, which is not a kit standard cell")
        if len(nodes) != len(pins[cell]):
            raise Failed(f"line {number}: {instance} has {len(nodes)} nodes, {cell} has {len(pins[cell])} pins")
        pairs = []
        for pin, node in zip(pins[cell], map(str.lower, nodes)):
            if pin in SUPPLIES:
                if constant.get(node, SUPPLIES[pin]) != SUPPLIES[pin]:
                    raise Failed(f"line {number}: {node} is on both VDD and VSS pins")
                constant[node] = SUPPLIES[pin]
                continue
            pairs.append((pin, node))
            if pin in outputs.get(cell, ()):
                driven.add(node)
        connections.append((instance, cell, pairs))
    for port in ports:
        if port in ("vdd", "vss") and port not in constant:
            constant[port] = SUPPLIES[port.upper()]

    # ports, with bus bits gathered into vectors
    signals = [port for port in ports if port not in constant]
    if len(set(signals)) != len(signals):
        raise Failed(f"subcircuit {name} lists a port twice")
    candidates = {}
    for port in signals:
        base, index, explicit = split_bit(port)
        if index is not None:
            candidates.setdefault(base, []).append((index, explicit, port))
    bit_of = {}
    buses = {}
    for base, bits in candidates.items():
        if len(bits) > 1 or any(explicit for _, explicit, _ in bits):
            if base in signals:
                raise Failed(f"port {base} is both a scalar and a bus")
            indices = [index for index, _, _ in bits]
            if len(set(indices)) != len(indices):
                raise Failed(f"bus {base} has a bit twice")
            buses[base] = (max(indices), min(indices))
            for index, _, port in bits:
                bit_of[port] = f"{escape(base)}[{index}]"
    members = {}
    for port in signals:
        key = split_bit(port)[0] if port in bit_of else port
        members.setdefault(key, []).append(port)

    def net(node):
        if node in constant:
            return constant[node]
        return bit_of.get(node) or escape(node)

    def direction(key):
        return "output" if any(port in driven for port in members[key]) else "input"

    # module text
    text = [f"// {name} from {Path(netlist).name}, written by scripts/spice2v.py", "`timescale 1ns / 1ps", ""]
    text.append(f"module {escape(name)} (" + ", ".join(escape(key) for key in members) + ");")
    for key in members:
        width = f" [{buses[key][0]}:{buses[key][1]}]" if key in buses else ""
        text.append(f"  {direction(key)}{width} {escape(key)};")
    inner = sorted({node for _, _, pairs in connections for _, node in pairs} - set(signals) - set(constant))
    clashes = [node for node in inner if node in buses]
    if clashes:
        raise Failed(f"net {clashes[0]} has the name of a bus port")
    for node in inner:
        text.append(f"  wire {escape(node)};")
    text.append("")
    for instance, cell, pairs in connections:
        pins_text = ", ".join(f".{pin}({net(node)})" for pin, node in pairs)
        text.append(f"  {cell} {escape(instance)} ({pins_text});")
    text.append("endmodule")
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: spice2v.py NETLIST SUBCKT OUT.v", file=sys.stderr)
        return 2
    netlist, name, target = argv[1:]
    try:
        for path in (KIT / "spice/sg13g2_stdcell.spice", KIT / "verilog/sg13g2_stdcell.v", Path(netlist)):
            if not path.is_file():
                raise Failed(f"{path} is missing")
        text = convert(netlist, name, kit_pins(KIT / "spice/sg13g2_stdcell.spice"),
                       kit_outputs(KIT / "verilog/sg13g2_stdcell.v"))
    except Failed as error:
        print(f"spice2v: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
