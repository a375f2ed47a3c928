Drawn column: rules that Magic's deck does not check
====================================================

The first full run of the kit's KLayout DRC on the drawn column failed where Magic's own rule set had passed. The substrate ties of the array, 0.43 by 0.30 um, gave about 0.18 um2 of pSD against the 0.25 um2 of pSD.k. Contact pads carrying a via, 0.30 by 0.21 um, were under the 0.09 um2 of Metal1 that M1.d asks. Via pads set across a Metal2 or Metal3 line left notches under 0.21 um, and a wire that ended at the edge of a diffusion left a 0.02 um Metal1 gap to the contact's metal, which stops inside that edge.

The ties were enlarged to 0.60 by 0.36 um, the pads lengthened to 0.40 or 0.45 um along their free side, the via pads turned to run along their lines and the wires run to the centre of the device row. The column's configuration runs the kit's deck on every change, so a layout that only Magic passes never counts as clean.

Two further findings came from the extraction rather than from DRC. The first layout put each metal3 wordline 0.28 um from the mirrored row's wordline, so 1.12 fF of its 1.9 fF a cell was coupling between rows, and the vdd_cell line sat 0.5 um from blb, so blb carried 2.4 fF to vdd_cell against 0.7 fF on bl. The wordline was moved to mid-cell and vdd_cell centred between the bitlines, which gives 1.35 fF a cell on the wordline and 6.57 and 6.53 fF on bl and blb.

Magic exits 0 even when the script stops on a Tcl error, and then writes no GDS, so an old GDS could pass unnoticed. The make rule deletes the GDS first and checks that a new one was written.
