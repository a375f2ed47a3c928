#!/usr/bin/env python3
"""Types out the .ic cards that start the array's cells in a checkerboard or its inverse."""

import sys
from pathlib import Path


def cards(inverse, array, separator="_"):
    entries = []
    for column in range(16):
        for row in range(16):
            q = (row + column + inverse) % 2
            cell = f"{array}.xcolumn{column}.xcell{row}{separator}"
            entries.append(f"v({cell}q)={'{vdd}' if q else 0} v({cell}qb)={0 if q else '{vdd}'}")
    title = "inverse of the checkerboard" if inverse else "checkerboard"
    rule = "not r0 xor c0" if inverse else "r0 xor c0"
    head = [f"* {title} held in the cells at the start (bit c of row r is {rule}), typed out by scripts/cell_states.py"]
    return "\n".join(head + [".ic " + entries[0]] + ["+ " + entry for entry in entries[1:]]) + "\n"


if __name__ == "__main__":
    # the extracted column is flat (xcell0_q); --schematic names the nets of the schematic column (xcell0.q)
    arguments = [argument for argument in sys.argv[1:] if argument != "--schematic"]
    separator = "." if "--schematic" in sys.argv[1:] else "_"
    folder = Path(arguments[0] if arguments else "benches")
    (folder / "checkerboard.spice").write_text(cards(0, "xmacro.xarray", separator))
    (folder / "checkerboard_inverse.spice").write_text(cards(1, "xmacro.xarray", separator))
