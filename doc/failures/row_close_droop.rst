Early row close lets the high bitline droop under the amplifier
===============================================================

Ending ``wl_en`` from a replica detector closed the row 0.2 ns earlier at slow and 70 C, and the read grew from 4.54 to 4.68 ns (read bench, schematic). The stage from ``sae`` to the restoring stage grew by 0.17 ns. Once the row is closed, the bitline that should stay high is no longer held by the cell's pull-up, and the amplifier's kickback takes it from 1.04 V at ``sae`` to 0.73 V by the decision, against 0.80 V with the row open, so the pair's common mode and current fall.

The row stays closed early, since the replica bitline's swing and the wordline pulse end with it. The droop is the kickback of the amplifier's input pair, which the shorter amplifier fall reduces.
