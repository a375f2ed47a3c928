#!/usr/bin/env python3
"""Types out an xschem schematic from a leaf cell's device list (xschem/src/CELL.spice)."""

import re
import sys
from pathlib import Path

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}, "DGSB"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}, "DGSB"),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", {"c0": (0, -30), "c1": (0, 30)}, ("c0", "c1")),
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMNS = 6


def parse(path):
    name, ports, directions, devices = None, [], {}, []
    for raw in path.read_text().splitlines():
        line, _, note = raw.partition(";")
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].startswith("*"):
            if match := re.match(r"\*\s*(in|out|inout):\s*(.*)", raw):
                for port in match[2].split():
                    directions[port] = match[1]
        elif words[0][0] in "Xx":
            params = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1], params, note.strip()))
    if name is None:
        sys.exit(f"{path}: no .subckt line")
    return name, ports, directions, devices


def schematic(path):
    name, ports, directions, devices = parse(path)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}, typed out by xschem/mksch.py from xschem/src/{path.name}}} 0 -220 0 0 0.4 0.4 {{}}"]
    for index, port in enumerate(ports):
        symbol = PIN_SYMBOLS[directions.get(port, "inout")]
        lines.append(f"C {{{symbol}}} -300 {index * 40} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, (device, nodes, model, params, note) in enumerate(devices):
        if model not in SYMBOLS:
            sys.exit(f"{path}: {device} uses {model}, which has no symbol here")
        symbol, pins, order = SYMBOLS[model]
        if len(nodes) != len(order):
            sys.exit(f"{path}: {device} has {len(nodes)} nodes, {model} takes {len(order)}")
        x, y = 200 + (index % COLUMNS) * 420, (index // COLUMNS) * 260
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in params)}
        if model == "cparasitic":
            text = f"name={device[1:]} model=cparasitic C={values['c']} spiceprefix=X"
        else:
            text = (f"name={device[1:]} l={values['l']} w={values['w']} ng={values.get('ng', '1')} m=1 "
                    f"model={model} spiceprefix=X")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")
        for pin, node in zip(order, nodes):
            dx, dy = pins[pin]
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {int(dx > 0)} {{name=l{label} sig_type=std_logic lab={node}}}")
            label += 1
        if note:
            lines.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.18 0.18 {{}}")
    return name, "\n".join(lines) + "\n"


if __name__ == "__main__":
    check = "--check" in sys.argv
    stale = []
    for source in (word for word in sys.argv[1:] if word != "--check"):
        cell, text = schematic(Path(source))
        target = Path(source).resolve().parent.parent / f"{cell}.sch"
        if not check:
            target.write_text(text)
        elif not target.exists() or target.read_text() != text:
            stale.append(target.name)
    if stale:
        sys.exit("schematics differ from their sources: " + " ".join(stale))
