Ready lines run to one completion gate
======================================

The first estimate of the wire on the 16 ready lines took each line from its output latch to a completion gate beside column 0, 5 um down and 4.98 um a column along at 0.15 fF/um, so from 1.5 to 12.7 fF a line and about 114 fF in all. Every ready line rises and falls once a read, so these lines alone added about 0.16 pJ to the output latches' share (0.70 pJ against 0.52 pJ without the wire, energy bench at tt with the extracted column, commit 9ae7c19).

The completion is a NAND4 for each group of four latches and a NOR4 of the four groups, so the NAND4 of a group is placed in the middle of its four columns. A ready line then runs at most one and a half columns (1.1 to 1.9 fF), and only the four group lines cross the array to the NOR4 beside column 0 (2.2 to 11.2 fF, inside the timing control). The wire switched a read fell from about 114 fF to about 49 fF, and the read energy from 2.33 to 2.24 pJ (commit 0d0c248).
