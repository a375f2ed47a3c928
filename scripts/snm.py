#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

Q, QB = "v(xcell.q)", "v(xcell.qb)"
FILES = {"butterfly_q.data": Q, "butterfly_qb.data": QB}
LEAST_POINTS = 10
ZERO = 1e-9


class BadCurve(Exception):
    pass


def read_curve(path, swept):
    """(q, qb) points of one sweep, checked to be the sweep of the node named by swept."""
    if not path.is_file():
        raise BadCurve(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or Q not in lines[0] or QB not in lines[0]:
        raise BadCurve(f"{path}: the header names no columns {Q} and {QB}")
    header = lines[0]
    points = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BadCurve(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            row = dict(zip(header, map(float, words)))
        except ValueError:
            raise BadCurve(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise BadCurve(f"{path}:{number}: not a finite number")
        points.append((row[Q], row[QB]))
    if len(points) < LEAST_POINTS:
        raise BadCurve(f"{path}: {len(points)} points, fewer than {LEAST_POINTS}")
    column = 0 if swept == Q else 1
    if any(after[column] < before[column] for before, after in zip(points, points[1:])):
        raise BadCurve(f"{path}: {swept} does not rise through the file, so it is not that node's sweep")
    return points


def rotated(points):
    """The curve turned by 45 degrees, as (u, v) sorted by u; an inverter's curve is single-valued there."""
    turned = [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    turned.sort()
    if any(after[0] <= before[0] for before, after in zip(turned, turned[1:])):
        raise BadCurve("a transfer curve turns back on itself, so it is no inverter's")
    return turned


def interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(forced_q, forced_qb):
    """Side of the largest square in each lobe, in volts: (the lobe where q is low, the lobe where q is high).

    After the rotation, the diagonal of a square between the curves is the vertical gap between them,
    positive where the q-forced curve lies above and to the right (q low) and negative in the other lobe.
    The metastable point is where that gap falls through zero; a cell with no such point holds one state only.
    """
    first, second = rotated(forced_q), rotated(forced_qb)
    start, end = max(first[0][0], second[0][0]), min(first[-1][0], second[-1][0])
    grid = sorted({u for u, _ in first + second if start <= u <= end} | {start, end})
    gaps = [(u, interpolate(first, u) - interpolate(second, u)) for u in grid]
    best, sign = (0.0, 0.0), 0
    for index, (_, gap) in enumerate(gaps):
        if abs(gap) <= ZERO:
            continue
        if sign > 0 > gap:
            low = max([0.0, *(value for _, value in gaps[:index])])
            high = max([0.0, *(-value for _, value in gaps[index:])])
            if min(low, high) > min(best):
                best = (low, high)
        sign = 1 if gap > 0 else -1
    return tuple(side / math.sqrt(2) for side in best)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm.py: give the run folder, or set SIGNOFF_DIR")
    folder = Path(folder)
    try:
        curves = [read_curve(folder / name, swept) for name, swept in FILES.items()]
        low, high = lobes(*curves)
    except BadCurve as error:
        sys.exit(f"snm.py: {error}")
    print(f"read_snm_mv = {1000 * min(low, high):.2f}")


if __name__ == "__main__":
    main(sys.argv)
