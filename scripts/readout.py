#!/usr/bin/env python3
"""Access time, bitline split and wordline times of the read bench, from its wrdata table."""

import os
import sys
from pathlib import Path

import numpy


class Garbled(Exception):
    pass


def load(path):
    """The table as {name: array}, with 'time' first. Names lose their v( ) wrapper."""
    lines = Path(path).read_text().split("\n")
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    if not names or names[0] != "time":
        raise Garbled(f"{path}: the first line names no time column")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise Garbled(f"{path}: rows do not match the {len(names)} names of the header")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise Garbled(f"{path}: {error}") from None
    if not numpy.all(numpy.diff(table[:, 0]) >= 0):
        raise Garbled(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in the given direction, linearly interpolated."""
    above = wave > level
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        share = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def splits(signals, columns, vdd):
    """|bl - blb| of each column at every rising 50% crossing of sae, as (time, column, volts)."""
    time = signals["time"]
    found = []
    for moment in crossings(time, signals["sae"], vdd / 2):
        for column in columns:
            bl = numpy.interp(moment, time, signals[f"{column}.bl"])
            blb = numpy.interp(moment, time, signals[f"{column}.blb"])
            found.append((moment, column, abs(bl - blb)))
    return found


def decision_splits(signals, columns, vdd, window):
    """bl - blb of each column when its restoring stage trips after each rising 50% crossing of sae, signed
    so that a split that agrees with the decision is positive, as (time, column, volts). The set side trips
    when bl is the higher input, the clear side when blb is."""
    time = signals["time"]
    found = []
    for moment in crossings(time, signals["sae"], vdd / 2):
        for column, latch in columns:
            trips = [(edge, sign) for side, sign in (("set", 1), ("clear", -1))
                     for edge in crossings(time, signals[f"{latch}.{side}"], vdd / 2) if moment < edge < moment + window]
            if not trips:
                raise Garbled(f"{latch} never trips after sae rises at {moment * 1e9:.3f} ns")
            edge, sign = min(trips)
            bl = numpy.interp(edge, time, signals[f"{column}.bl"])
            blb = numpy.interp(edge, time, signals[f"{column}.blb"])
            found.append((edge, column, sign * (bl - blb)))
    return found


def access_times(signals, outputs, vdd, window):
    """For each rising clock edge, the time from it to the last output crossing 50% within window after it."""
    time = signals["time"]
    found = []
    for edge in crossings(time, signals["clk"], vdd / 2):
        last = [moment for name in outputs
                for moment in crossings(time, signals[name], vdd / 2, True) + crossings(time, signals[name], vdd / 2, False)
                if edge < moment < edge + window]
        if last:
            found.append((edge, max(last) - edge))
    return found


def excursions(signals, outputs, vdd, window):
    """For reads that toggle no output (sae rises, no dout crosses 50%), the largest move of any dout from its level at the edge."""
    time = signals["time"]
    reads = crossings(time, signals["sae"], vdd / 2)
    found = []
    for edge in crossings(time, signals["clk"], vdd / 2):
        if not any(edge < moment < edge + window for moment in reads):
            continue
        inside = (time > edge) & (time < edge + window)
        moved = [numpy.max(numpy.abs(signals[name][inside] - numpy.interp(edge, time, signals[name]))) for name in outputs]
        flips = [moment for name in outputs for rising in (True, False)
                 for moment in crossings(time, signals[name], vdd / 2, rising) if edge < moment < edge + window]
        if not flips:
            found.append(max(moved))
    return found


def first_rise_after(signals, name, edges, vdd, window):
    time = signals["time"]
    delays = []
    for edge in edges:
        rises = [moment for moment in crossings(time, signals[name], vdd / 2) if edge < moment < edge + window]
        if rises:
            delays.append(rises[0] - edge)
    return delays


def last_crossing(signals, names, start, window, vdd):
    """The last 50% crossing, either way, of any of the named waves within window after start."""
    time = signals["time"]
    found = [moment for name in names for rising in (True, False)
             for moment in crossings(time, signals[name], vdd / 2, rising) if start < moment < start + window]
    return max(found) if found else None


def stages(signals, wordlines, restoring, outputs, vdd, window):
    """Stage times of each read: clk to the selected wordline, wordline to sae, sae to the last restoring
    stage output and from there to the last dout, as (clk, wordline, sae, restoring, dout) times."""
    time = signals["time"]
    found = []
    for edge in crossings(time, signals["clk"], vdd / 2):
        sae = [moment for moment in crossings(time, signals["sae"], vdd / 2) if edge < moment < edge + window]
        rises = [moment for name in wordlines for moment in crossings(time, signals[name], vdd / 2)
                 if edge < moment < edge + window]
        if not sae or not rises:
            continue
        settled = [moment for name in restoring for moment in crossings(time, signals[name], vdd / 2)
                   if sae[0] < moment < edge + window]
        dout = last_crossing(signals, outputs, edge, window, vdd)
        if not settled or dout is None:
            continue
        found.append((edge, min(rises), sae[0], max(settled), dout))
    return found


def swings(signals, columns, reads, vdd, window):
    """The largest bitline swing below vdd within window after each read's clock edge."""
    time = signals["time"]
    found = []
    for edge in reads:
        inside = (time > edge) & (time < edge + window)
        lowest = min(numpy.min(signals[f"{column}.{side}"][inside]) for column in columns for side in ("bl", "blb"))
        found.append(vdd - lowest)
    return found


def figures(signals, vdd):
    def named(suffix):
        found = [name for name in signals if name == suffix or name.endswith("." + suffix)]
        if len(found) != 1:
            raise Garbled(f"expected one signal ending in {suffix}, found {found or 'none'}")
        return found[0]

    plain = {key: signals[named(key)] for key in ("clk", "sae", "rwl")}
    plain["time"] = signals["time"]
    for column in ("xcolumn0", "xcolumn15"):
        for side in ("bl", "blb"):
            plain[f"{column}.{side}"] = signals[named(f"{column}.{side}")]
    outputs = sorted(name for name in signals if name.startswith("dout"))
    if not outputs:
        raise Garbled("no dout signals")
    plain.update({name: signals[name] for name in outputs})
    wordlines = [name for name in signals if name.split(".")[-1].startswith("wl") and name.split(".")[-1][2:].isdigit()]
    restoring = [name for name in signals if name.split(".")[-1] in ("set", "clear")]
    plain.update({name: signals[name] for name in wordlines + restoring})
    deciding = [("xcolumn0", "xlatch0"), ("xcolumn15", "xlatch15")]
    if restoring:
        for _, latch in deciding:
            for side in ("set", "clear"):
                plain[f"{latch}.{side}"] = signals[named(f"{latch}.{side}")]

    split = splits(plain, ("xcolumn0", "xcolumn15"), vdd)
    access = access_times(plain, outputs, vdd, 20e-9)
    if not split or not access:
        raise Garbled("no read: sae never rose or no dout moved after a clock edge")
    reads = [edge for edge, _ in access]
    selected = [delay for name in wordlines for delay in first_rise_after(signals, name, reads, vdd, 20e-9)]
    replica = first_rise_after(plain, "rwl", reads, vdd, 20e-9)
    still = excursions(plain, outputs, vdd, 20e-9)
    result = {
        "access_ns": max(delay for _, delay in access) * 1e9,
        "split_mv": min(volts for _, _, volts in split) * 1e3,
        "reads": len(access),
    }
    if still:
        result["dout_excursion_mv"] = max(still) * 1e3
    if selected:
        result["wl_far_ns"] = max(selected) * 1e9
    if replica:
        result["rwl_far_ns"] = max(replica) * 1e9
    timed = stages(plain, wordlines, restoring, outputs, vdd, 20e-9) if restoring else []
    if timed:
        result["clk_to_wl_ns"] = max(wordline - edge for edge, wordline, _, _, _ in timed) * 1e9
        result["wl_to_sae_ns"] = max(sae - wordline for _, wordline, sae, _, _ in timed) * 1e9
        result["sae_to_restore_ns"] = max(settled - sae for _, _, sae, settled, _ in timed) * 1e9
        result["restore_to_dout_ns"] = max(dout - settled for _, _, _, settled, dout in timed) * 1e9
        result["bl_swing_mv"] = max(swings(plain, ("xcolumn0", "xcolumn15"), [edge for edge, *_ in timed],
                                           vdd, 20e-9)) * 1e3
    if restoring:
        result["split_decision_mv"] = min(volts for _, _, volts in decision_splits(plain, deciding, vdd, 20e-9)) * 1e3
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    try:
        signals = load(folder / "read.txt")
        if vdd is None:
            vdd = float(numpy.max(signals[next(name for name in signals if name.endswith("clk"))]))
        values = figures(signals, vdd)
    except (OSError, Garbled, KeyError, StopIteration) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
