#!/usr/bin/env python3
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "sf", "fs"]
SOURCES = {
    "layout": "extracted column",
    "schematic": "schematic",
}
# benches whose figure comes from no netlist of the column
OWN_SOURCES = {
    "logic": "RTL and gates in Icarus",
    "flow": "routed sequencer",
    "model": "model against extracted column",
}


class Garbled(Exception):
    pass


def rows(config):
    """Every [[spec]] row of a configuration and of the files that it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(Path(name))
    return found + data.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    raise Garbled(f"row {row['name']} has no limit")


def worst(row, values):
    return max(values) if "max" in row else min(values)


def table(config, values):
    measured = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(values, newline="") as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split()[0]
            try:
                measured[entry["row"]][corner].append(float(entry["value"]))
            except ValueError:
                raise Garbled(f"{values}: '{entry['value']}' of {entry['row']} is no number") from None
            netlists[entry["row"]].add(entry["netlist"])

    lines = []
    for row in rows(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            found = measured[name].get(corner)
            cells.append(f"{worst(row, found):.4g}" if found else "")
        if not measured[name]:
            source = "not measured"
        elif bench in OWN_SOURCES:
            source = OWN_SOURCES[bench]
        else:
            source = ", ".join(SOURCES.get(netlist, netlist) for netlist in sorted(netlists[name]))
        if row.get("stretch"):
            source += " (stretch)"
        lines.append([name, limit(row), *cells, source])
    return lines


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [["row", "limit", *CORNERS, "source"], *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def markdown(lines):
    out = ["| row | limit | " + " | ".join(CORNERS) + " | source |",
           "|---" * (len(CORNERS) + 3) + "|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("rst", "md"):
        sys.exit("usage: results_table.py CONFIG VALUES rst|md")
    try:
        lines = table(Path(sys.argv[1]), Path(sys.argv[2]))
    except (OSError, KeyError, Garbled) as error:
        sys.exit(f"results_table: {error}")
    print(rst(lines) if sys.argv[3] == "rst" else markdown(lines))
