#!/usr/bin/env python3
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class Garbled(Exception):
    pass


def points(values, row, key):
    """{corner: [(x, worst value)]} of one row, with x the swept key and the worst taken over the rest."""
    found = defaultdict(dict)
    with open(values, newline="") as table:
        for entry in csv.DictReader(table):
            if entry["row"] != row:
                continue
            corner, *settings = entry["where"].split()
            setting = dict(item.split("=", 1) for item in settings)
            if key not in setting:
                raise Garbled(f"{values}: {row} at '{entry['where']}' names no {key}")
            x = float(setting[key])
            value = float(entry["value"])
            found[corner][x] = max(value, found[corner].get(x, value))
    if not found:
        raise Garbled(f"{values}: no values of {row}")
    return {corner: sorted(series.items()) for corner, series in found.items()}


def report(title, unit, series):
    for corner, pairs in series.items():
        print(f"{title}, {corner}: " + ", ".join(f"{x:g} {unit[0]} {y:.4g} {unit[1]}" for x, y in pairs))


def main(runs, out):
    standby = points(runs / "standby/spec/values.csv", "standby", "temp")
    access = points(runs / "supply/spec/values.csv", "access", "vdd")
    energy = points(runs / "supply/spec/values.csv", "read_energy", "vdd")
    report("standby", ("C", "uA"), standby)
    report("access", ("V", "ns"), access)
    report("read energy", ("V", "pJ"), energy)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, pairs in sorted(standby.items()):
        axis.plot(*zip(*pairs), marker="o", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current (uA)")
    axis.set_yscale("log")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "standby_temperature.png")

    figure, left = plt.subplots(figsize=(5, 3.2), dpi=100)
    right = left.twinx()
    left.plot(*zip(*access["tt"]), marker="o", color="tab:blue")
    right.plot(*zip(*energy["tt"]), marker="s", color="tab:red")
    left.set_xlabel("supply (V), tt")
    left.set_ylabel("read access (ns), worst of 0 and 70 C", color="tab:blue")
    right.set_ylabel("read energy (pJ), 27 C", color="tab:red")
    left.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "read_supply.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: curves.py RUNS OUT")
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except (OSError, KeyError, ValueError, Garbled) as error:
        sys.exit(f"curves: {error}")
