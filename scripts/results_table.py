#!/usr/bin/env python3
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "sf", "fs"]
# benches whose figure comes from no transistor netlist of the macro
OWN_SOURCES = {
    "logic": "RTL and gates in Icarus",
    "flow": "routed sequencer",
    "model": "model against extracted column",
}


class Garbled(Exception):
    pass


def entries(config, key):
    """Every entry under one key of a configuration and of the files that it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += entries(Path(name), key)
    return found + data.get(key, [])


def sources(config):
    """For every bench, whether it simulates a drawn cell's extracted netlist or schematics alone."""
    drawn = {cell["name"] for cell in entries(config, "cell") if "layout" in cell}
    found = {}
    for bench in entries(config, "bench"):
        if "deck" in bench:
            text = Path(bench["deck"]).read_text()
            used = {name for name in drawn if f"spice/{name}.spice" in text or "spice/korvel.spice" in text}
        else:
            cells = bench.get("cell", [])
            used = drawn & set([cells] if isinstance(cells, str) else cells)
        found[bench["name"]] = "extracted " + ", ".join(sorted(used)) if used else "schematic"
    return found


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


def holds(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def pending(path):
    """Rows named in the open-items list, as 'config:spec:row' keys."""
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def table(config, values, open_items):
    measured = defaultdict(lambda: defaultdict(list))
    with open(values, newline="") as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split()[0].rstrip(",")
            try:
                measured[entry["row"]][corner].append(float(entry["value"]))
            except ValueError:
                raise Garbled(f"{values}: '{entry['value']}' of {entry['row']} is no number") from None

    benches = sources(config)
    lines = []
    for row in entries(config, "spec"):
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
            source = benches[bench]
        every = [value for found in measured[name].values() for value in found]
        if not every:
            status = "not measured"
        elif all(holds(row, value) for value in every):
            status = "met"
        else:
            status = "missed"
        if row.get("stretch"):
            status += " (stretch)"
        if f"{config.stem}:spec:{name}" in open_items:
            status += ", pending"
        lines.append([name, limit(row), *cells, source, status])
    return lines


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [["row", "limit", *CORNERS, "source", "status"], *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def markdown(lines):
    out = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
           "|---" * (len(CORNERS) + 4) + "|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("rst", "md"):
        sys.exit("usage: results_table.py CONFIG VALUES rst|md")
    try:
        lines = table(Path(sys.argv[1]), Path(sys.argv[2]), pending(Path("signoff/pending")))
    except (OSError, KeyError, Garbled) as error:
        sys.exit(f"results_table: {error}")
    print(rst(lines) if sys.argv[3] == "rst" else markdown(lines))
