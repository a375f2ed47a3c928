A schematic-only slip in the drawn column stops at LVS
======================================================

The first planted circuit fault crossed the input pair's gates in the sense amplifier's schematic and was aimed at the column's read-write row. The column's configuration simulates the extracted layout, which a schematic edit does not change, and the edit made LVS fail; without an LVS match the extracted netlist keeps only the top cell's labels, so the bench's ``.ic`` on the cells' inner nets was a syntax error and the row gave no value. signoff refused the fault because no item went from pass to fail.

The planted circuit fault is now one slip carried through both views: the amplifier's outputs exchanged in the schematic, and the layout's labels following it. LVS still matches and the read-write bench reads the inverse of every stored bit, at every corner.
