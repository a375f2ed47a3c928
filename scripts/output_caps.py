#!/usr/bin/env python3

import os
import re
import sys
from pathlib import Path

NETS = ("sa_q", "sa_qb")

# zero-bias junction per area (F/m2) and per perimeter (F/m) at tt: cjorbot and cjorsti of
# sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in the kit's ngspice/models/sg13g2_moslv_parm.lib
JUNCTION = {
    "sg13_lv_nmos": (0.97636e-3, 2.5279e-11),
    "sg13_lv_pmos": (0.86306e-3, 3.1915e-11),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class Garbled(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise Garbled(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def statements(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise Garbled("the netlist opens with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def junction(words, nets):
    """Junction capacitance in F that a MOS line puts on each of nets, or None for no MOS."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4].lower() not in JUNCTION:
        return None
    per_area, per_length = JUNCTION[nodes[4].lower()]
    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
    found = {}
    for node, side in ((nodes[0], "d"), (nodes[2], "s")):
        if node not in nets:
            continue
        try:
            area, length = value(parameters[f"a{side}"]), value(parameters[f"p{side}"])
        except KeyError as missing:
            raise Garbled(f"no {missing.args[0]} on {words[0]}") from None
        found[node] = found.get(node, 0.0) + area * per_area + length * per_length
    return found


def output_caps(text, nets=NETS):
    """(wire, junction) capacitance in F of each net: every extracted capacitor on it, and the
    zero-bias junction of every MOS drain and source on it. Gates are not counted."""
    lines = statements(text)
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise Garbled("expected exactly one flat .subckt")
    wire = dict.fromkeys(nets, 0.0)
    diode = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == ".":
            continue
        on = set(words[1:]) & set(nets)
        if not on:
            continue
        seen |= on
        if kind == "c":
            if len(words) < 4 or words[1] == words[2]:
                raise Garbled(f"capacitor without two nets and a value: {line}")
            for net in on:
                wire[net] += value(words[3])
            continue
        found = junction(words, nets) if kind in "xm" else None
        if found is None:
            raise Garbled(f"{words[0]} on {', '.join(sorted(on))} is neither a capacitor nor a known MOS")
        for net, farads in found.items():
            diode[net] += farads
    missing = [net for net in nets if net not in seen]
    if missing:
        raise Garbled(f"no net {', '.join(missing)}")
    return {net: (wire[net], diode[net]) for net in nets}


def figures(text):
    caps = output_caps(text)
    q, qb = (sum(caps[net]) * 1e15 for net in NETS)
    return {
        "sa_q_ff": q,
        "sa_qb_ff": qb,
        "sa_q_wire_ff": caps["sa_q"][0] * 1e15,
        "sa_qb_wire_ff": caps["sa_qb"][0] * 1e15,
        "sa_cap_mismatch_pct": abs(q - qb) / ((q + qb) / 2.0) * 100.0,
    }


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("output_caps: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        found = figures(Path(path).read_text())
    except OSError as error:
        print(f"output_caps: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except (Garbled, UnicodeDecodeError) as error:
        print(f"output_caps: {path}: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
