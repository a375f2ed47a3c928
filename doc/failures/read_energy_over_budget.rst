Read energy over 2 pJ
=====================

The read_energy row asks for at most 2 pJ per 16-bit read at tt. The energy bench reads rows 0 and 1 in turn, so every dout toggles, and prints the share of every block supply. Three attempts were made after the first build, each measured with ``signoff sim`` of the energy bench at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - read_pj
     - shares (pJ): sequencer, row, timing, precharge, amplifiers, latches
   * - first build
     - (commit e64e8b4, schematic with estimated wire)
     - 2.88
     - 0.32, 0.19 with the replica column, 0.50, 0.43, 0.53, 0.91
   * - 1
     - restoring inputs 3 to 1.5 um, ``dout`` driven from ``state_n``, smaller ``sae`` and ``pch_n`` drivers, load 10/0.15 um (commit 468fcd9, schematic without wire)
     - 2.52
     - 0.32, 0.08, 0.55, 0.24, 0.55, 0.77
   * - 2
     - the drawn column extracted in all 16 places, ``sae`` from the replica detector, no wl_en margin stage (``signoff sim`` on the working tree of commit 2e525de; the CI run of commit dd00b24 gives 2.67 pJ with the same shares to 0.01 pJ)
     - 2.65
     - 0.32, 0.11, 0.58, 0.33, 0.54, 0.77
   * - 3
     - on top of attempt 1, a weaker cell (access 0.3/0.2 um) and a load of 5/0.13 um with a 0.15/0.9 um tail, in a copy of the project on the schematic column (not kept)
     - 2.45
     - 0.32, 0.09, 0.55, 0.24, 0.43, 0.82

The cause is that every read switches the whole bitline and most of the periphery. The bitlines fall to ground within the 0.5 ns that the replica loop keeps the row open (a 14 fF bitline and a 45 uA cell), so the precharge share is C_bl VDD^2 per column whatever the cell strength within the write margin; the weaker cell of attempt 3 left it at 0.24 pJ. The amplifier's share is the charge on its falling output (about 20 fF, most of it the load's gate), which the headroom row fixes (failure note "Sense amplifier speed against headroom"). The latches switch the restoring stage, the set-reset latch, the ready gate and half the douts into a flip-flop and 10 fF, about 48 fJ each. The sequencer's nine clocked flip-flops cost 0.32 pJ a cycle.

Reaching 2 pJ needs the bitline swing held near 0.4 V, which needs a cell current about three times lower with the row closed on the replica event, or a smaller bitline. Neither fits the present cell and write margin, so the row stays in the pending list with its best extracted figure.
