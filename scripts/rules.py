#!/usr/bin/env python3
# Layer numbers, derived layers and rule values are those of the kit's KLayout deck under
# libs.tech/klayout/tech/drc (layers_def.drc, ihp-sg13g2.drc, rule_decks/feol/7_2_latchup.drc,
# rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc, sg13g2_tech_default.json).

import math
import os
import sys

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LU_B_UM = 20.0

# layer, (space, width, parallel run) in um: M1.e M1.f, Mn.e Mn.f, TM2.bR
METAL_RULES = [
    ("metal1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("metal2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("topmetal2", (134, 0), [(5.0, 5.0, 50.0)]),
]

DISK_POINTS = 256


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")
    if not layout.has_cell(top_name):
        raise RuleError(f"{path} has no cell {top_name}")
    return layout, layout.cell(top_name)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius):
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return kdb.Polygon(points)


def uncovered(nplus, ties, radius):
    # the disk is inscribed, so a reach of radius is never overstated
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(radius))


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside_well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # nactiv and nact_fet, ptap of ihp-sg13g2.drc, ties contacted
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - outside_well
    ties = ((activ & psd) - outside_well).interacting(region(layout, cell, CONT))

    figures = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}
    if nplus.is_empty():
        figures["lub_max_distance_um"] = 0.0
        figures["lub_violations"] = 0
        return figures, None
    if ties.is_empty():
        figures["lub_violations"] = nplus.count()
        return figures, "N+ active outside NWell but no contacted substrate tie"

    # every point of N+ must be in reach, where the kit's deck flags only areas wholly out of reach
    far = uncovered(nplus, ties, round(LU_B_UM / dbu))
    figures["lub_violations"] = nplus.interacting(far).count()

    # smallest reach that covers every N+ point, to 1 dbu
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lub_max_distance_um"] = round(high * dbu, 4)
    return figures, None


def wide_spacing(layout, cell, spec, rules, exclude=None):
    dbu = layout.dbu
    metal = region(layout, cell, spec)
    markers = kdb.Region()
    for space, width, run in rules:
        half = round(width / 2 / dbu)
        wide = metal - exclude if exclude is not None else metal
        wide = wide.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)
        markers += pairs.polygons()
    markers.merge()
    return markers.count()


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2

    try:
        layout, cell = load(argv[1], argv[2])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # no tie at all leaves the distance unmeasured, so the run fails
    figures, problem = latchup(layout, cell)
    for name, value in figures.items():
        print(f"{name} = {value}")

    total = 0
    for name, spec, rules in METAL_RULES:
        exclude = region(layout, cell, IND) if name == "topmetal2" else None
        count = wide_spacing(layout, cell, spec, rules, exclude)
        total += count
        print(f"{name}_spacing_violations = {count}")
    print(f"metal_spacing_violations = {total}")

    if problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
