Metastable dummy cells in the replica column
============================================

The first replica column used plain bit cells as its 12 row loads (bitlines tied to vdd) and its 12 column loads (wordline tied to vss). Nothing ever writes these cells, and the operating point leaves a symmetric cell at its metastable point, where ngspice keeps it for the whole transient. The standby bench measured 54 uA at the typical corner, almost all of it crowbar current in those 24 cells, and the row loads would also have drawn read current from vdd on every access. Every dummy is now a replica_cell, whose state is fixed by its wiring. The row loads have bl at vss and blb at vdd, so their access devices see no voltage when the replica wordline rises, and the column loads keep q at 0 like a column of stored zeros. The standby current at the typical corner fell to 0.038 uA. The whole-macro benches also start every data cell from a known state (.ic), which removed the gmin-stepping failure of the first operating points.
