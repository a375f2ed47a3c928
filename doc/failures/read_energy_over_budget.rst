Read energy over 2 pJ
=====================

The read_energy row asks for at most 2 pJ per 16-bit read at tt. The energy bench reads rows 0 and 1 in turn, so every dout toggles, and prints the share of every block supply with its effective switched capacitance E / VDD^2. A share is the capacitance that its block switches in a read, so each attempt below names what it stops switching.

.. list-table:: Attempts, energy bench at tt
   :header-rows: 1

   * - attempt
     - change
     - read (pJ)
     - sequencer, row, timing, precharge, amplifiers, latches (pJ)
     - run, netlist
   * - first build
     - none
     - 2.88
     - 0.32, 0.19 with the replica column, 0.50, 0.43, 0.53, 0.91
     - commit e64e8b4, schematic with estimated wire
   * - 1
     - restoring inputs 3 to 1.5 um, ``dout`` from ``state_n``, smaller ``sae`` and ``pch_n`` drivers, load 10/0.15 um
     - 2.52
     - 0.32, 0.08, 0.55, 0.24, 0.55, 0.77
     - commit 468fcd9, schematic without wire
   * - 2
     - the drawn column extracted in all 16 places, ``sae`` from the replica detector
     - 2.67
     - 0.32, 0.11, 0.59, 0.33, 0.54, 0.77
     - CI runs of commits dd00b24 and 1b6f088, extracted column
   * - 3
     - on top of attempt 1, access 0.3/0.2 um, load 5/0.13 um with a 0.15/0.9 um tail (not kept: headroom at fs)
     - 2.45
     - 0.32, 0.09, 0.55, 0.24, 0.43, 0.82
     - a copy of the project, schematic
   * - 4
     - each amplifier's tail cut at its own latch's decision by a series switch on ``tail_en``, load 6/0.15 um, pair in four fingers, restoring stage and latch gates halved, ``sae`` inverter at the minimum in each latch
     - 1.95
     - 0.32, 0.08, 0.51, 0.21, 0.31, 0.52
     - commit 61e6c37, schematic without wire
   * - 5
     - access device 0.15/0.13 um, eight replica cells, the row ended from the replica bitline through one gate
     - 2.41
     - 0.32, 0.07, 0.55, 0.19, 0.51, 0.76
     - commit 7e7ac02, schematic without wire, first-build amplifier
   * - 6
     - attempts 4 and 5 together, the synchroniser's clock gated once released, the drawn column redrawn and extracted, estimated wire on ready (to one completion gate beside column 0), sa_q and sa_qb
     - 2.33
     - 0.30, 0.10, 0.57, 0.31, 0.35, 0.70
     - commit 9ae7c19, extracted column
   * - 7
     - the completion's NAND4 placed in the middle of its four columns, so only four group lines cross the array
     - 2.24
     - 0.30, 0.10, 0.61, 0.31, 0.35, 0.57
     - CI run of commit 0d0c248, extracted column

Attempts 4 and 5 were each made on the schematic column, which carries no wire since the column was drawn, so their precharge and timing shares read about 0.1 pJ low. Attempt 6 is the first with every change on the extracted column. Its estimated ready wire (about 114 fF in all) cost 0.16 pJ, which attempt 7 recovered in part (failure note "Ready lines run to one completion gate").

The best figure is 2.24 pJ, 12% over the row. Against the plan's budget of 1.86 pJ the shares stand as follows: the amplifiers at 0.35 pJ (budget 0.32) and the latches at 0.57 (0.55) are close, the sequencer at 0.30 (0.26) keeps seven kit flip-flops clocked every cycle, and two shares hold most of the gap.

The timing control and replica column take 0.61 pJ against 0.42. The 0.15 pJ that the plan took for crowbar current is in fact about 160 fF of gates inside the timing control (the two latches, the completion, the Schmitt trigger, ``pch``, ``wl_en_n``, the act gates and ``sae_n``, split node by node in the design document), and now the four completion group lines as well; crowbar current is a few fF. Halving those gates moves the first two stages of the read, whose slow-corner margin was not studied, so they were left as drawn.

Precharge takes 0.31 pJ against 0.20, since the bitlines still swing the whole supply. The bitline falls at about 4 V/ns while the replica loop takes 0.35 ns from wordline to ``sae`` at tt, and the row now closes about 0.1 ns after ``sae``. The minimum-width access device keeps 0.8 of the old read current, not half, because the kit's narrow NMOS carries more current per um. A swing near 0.5 V needs about a third of the current, which only a longer access device gives (0.15/0.4 um reads 38 uA at tt against 67 uA), and its off-current at fast is ten times higher (2.8 nA against 0.29 nA), about 0.6 uA more standby for the 256 cells against the binding 1.5 uA row and today's 1.0 uA. The standby row, which the specification puts first, decided against it.

The row therefore stays in the pending list with its best figure, 2.24 pJ with the extracted column. What would close it is a smaller timing control (about 0.15 pJ) together with a bitline swing cut by a different read scheme, not by a weaker cell.
