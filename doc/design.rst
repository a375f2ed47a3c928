Korvel design
=============

Korvel is a 16-word by 16-bit 6T SRAM macro of sg13_lv devices on IHP SG13G2. A word is a row, so every access reads or writes all 16 columns. This document describes the circuit as built and gives the points where it departs from the first plan, each of which went through the design review.

Sequencer
---------

The sequencer is synthesised from ``rtl/sequencer.sv`` by Yosys to the kit's sg13g2 cells and typed out as a SPICE subcircuit by ``scripts/gates2spice.py``. Every whole-macro bench simulates that gate netlist on the kit's transistor netlists.

.. list-table::
   :header-rows: 1

   * - register
     - clock
     - function
   * - rst_sync[1:0]
     - clk through sg13g2_lgcp_1, gated by ``rst``, reset by rst_n
     - asserts reset at once and releases it on the second rising edge; ``rst`` is its inverse and resets every other register. Its clock stops once it has released, which saves 0.024 pJ a read, and runs again from the first low phase after rst_n falls
   * - a_q[3:0], we_q
     - clk rising, loaded only when en is high
     - the access's address and write enable
   * - rise, fall
     - rise on clk rising (toggles when en is high), fall on clk falling (copies rise)
     - ``act = rise xor fall``, high from the rising edge of an enabled cycle to the falling edge, free of glitches because only one register changes at a time
   * - din_q[15:0]
     - clk through sg13g2_lgcp_1, gated by en and we
     - write data, clocked only in write cycles

Cycle
-----

.. list-table::
   :header-rows: 1

   * - event
     - logic in timing_control
   * - act rises
     - precharge turns off at once: ``pch_n = (act or rwl_high) and not rst and not (complete and rwl_low)``
   * - address settles
     - ``wl_en = go and (running or we_q)``, where ``go = act and not rst`` through an inverter and a NOR matched to the predecoder, and ``running`` falls once ``done`` is set; act reaches ``go`` one gate (the sequencer's XOR) after the address registers reach the predecoder, and ``wl_en`` is two gates later again, so the predecoded lines have settled when the row driver is enabled
   * - replica bitline falls past the detectors
     - the detector output raises ``sae`` at once (``sae = rbl_low and not we_q and not complete``); in reads the gate before the wl_en driver takes rbl itself (``wl_en = go and (we_q or (running and rbl))``), so ``wl_en`` falls as ``sae`` rises and the row closes about 0.1 ns after ``sae``; ``done`` is latched from the detector until act falls, and ``running``, its complement, holds ``wl_en`` low once the replica bitline is precharged again
   * - all 16 output latches report ready
     - ``complete`` is latched until act falls and ends ``sae``
   * - replica wordline seen below the Schmitt detector's trip point
     - in reads, with ``complete`` held, precharge restarts
   * - act falls
     - in writes ``wl_en`` and ``wen`` fall, and precharge restarts once the replica wordline is seen low; both latches clear

``sae`` and the end of the row are both taken from the replica bitline and not from ``done``, two gates earlier. The gate before the wl_en driver acts as the row's own detector, so the end of the row adds no load to the ``sae`` detector, and the replica wordline falls with the row. The detector output stays high until precharge restarts, which happens only after completion, so ``sae`` still ends at completion. In writes ``wen = wl_en and we_q``, and the wordline and write drivers stay on until act falls, which leaves over 20 ns for the cell to flip. ``done`` never gates ``pch_n``: the sense amplifier still needs the split until it has resolved. Reset holds precharge on, every wordline and ``sae`` low, and sets every dout to 0.

Replica column
--------------

The replica wordline is driven by a 17th wordline driver with both predecoded inputs at vdd and carries the gates of 16 cells like a data row. Eight replica cells (a bit cell with its blb-side node tied to vdd, so it holds 0 through its own pull-down) discharge the replica bitline, twice as many as in the first build, so that the replica's own discharge stays a small part of the wordline-to-sae stage with the weaker cell. The other 8 cells on the replica bitline and the 8 row loads on the replica wordline are replica cells too, because a plain cell that is never written stays at its metastable point in simulation. The row loads have bl at vss and blb at vdd, so they draw no read current. The replica bitline also carries a precharge cell, a sense-amplifier gate and a write-driver drain, like a data bitline.

Bit cell
--------

The cell has 0.64/0.13 um pull-downs, 0.15/0.13 um access devices and 0.15/0.4 um pull-ups. The access device is at the kit's minimum width and length. Its read current was taken from the ``read_current`` bench, which puts one access device in series with the pull-down with bitline, wordline and the high node at vdd, and prints the off-current of the same pair with its wordline at vss beside it (``signoff sim signoff/korvel.toml read_current``, commit 75466a2).

.. list-table:: Read current of the access device and pull-down, and off-current of the access device
   :header-rows: 1

   * - W/L (um)
     - read, tt (uA)
     - read, slow (uA)
     - off, fast (nA)
   * - 0.15/0.13
     - 67.4
     - 38.4
     - 0.29
   * - 0.15/0.18
     - 58.1
     - 32.8
     - 0.66
   * - 0.15/0.25
     - 49.8
     - 28.8
     - 1.45
   * - 0.15/0.30
     - 45.1
     - 26.6
     - 1.99
   * - 0.15/0.40
     - 38.0
     - 23.1
     - 2.80
   * - 0.20/0.13
     - 69.3
     - 38.4
     - 0.24
   * - 0.20/0.25
     - 58.6
     - 34.5
     - 1.37
   * - 0.20/0.40
     - 46.8
     - 29.0
     - 2.61
   * - 0.30/0.13 (first build)
     - 84.4
     - 46.8
     - 0.30
   * - 0.30/0.25
     - 78.1
     - 46.9
     - 1.60
   * - 0.30/0.40
     - 65.0
     - 41.1
     - 2.86

.. list-table:: Write margin and read SNM of the cell (``write`` and ``snm`` benches, schematic, commit 7e7ac02, first build in brackets)
   :header-rows: 1

   * - corner
     - write margin (mV)
     - read SNM, worst of 30 samples (mV)
   * - tt
     - 490.6 (501.1)
     - 230.5 (207.7)
   * - slow
     - 350.4 (368.5)
     - 244.7 (233.8)
   * - fast
     - 635.3 (649.8)
     - 185.6 (148.2)
   * - sf
     - 359.8 (370.5)
     - 237.4 (227.4)
   * - fs
     - 480.5 (484.1)
     - 171.2 (156.2)

The write margin stays above 250 mV at every corner with the pull-up unchanged, so the pull-up was not lengthened.

The kit's NMOS carries more current per um as it narrows, so the minimum width keeps 0.80 of the first build's current at tt and 0.82 at slow. Half the current would need a length near 0.33 um, where the off-current is seven times that at 0.13 um. One access device of every cell leaks from its precharged bitline in standby, so such a cell would add about 0.4 uA to the macro's standby at fast. The narrow device still lowers the wordline's gate load and raises the read SNM, and the bitline falls to ground before ``sae`` with either device (failure notes "Minimum-width access device reads 0.8 of the current, not half" and "Bitline swing stays at the full supply after the early row close").

Timing control energy
---------------------

The timing control and replica column share one supply, so its share of read energy was split by node with a copy of the energy deck in which every PMOS source of the timing control, the NMOS of the Schmitt trigger's feedback and each block of the replica column have their own 0 V source (schematic macro, tt, commit 7e7ac02, 0.550 pJ a read in all).

.. list-table::
   :header-rows: 1

   * - node and the devices that drive it
     - fJ a read
     - switched capacitance (fF)
   * - ``sae``
     - 104.9
     - 72.8
   * - replica wordline (17th wordline driver)
     - 76.3
     - 53.0
   * - ``wl_en``
     - 66.5
     - 46.2
   * - the two latches (``done`` and ``running``, ``complete`` and ``pending``)
     - 40.7
     - 28.3
   * - completion (four NAND4 and ``all_ready``)
     - 38.3
     - 26.6
   * - replica bitline (its precharge cell)
     - 35.2
     - 24.4
   * - replica wordline detector (Schmitt trigger)
     - 32.9
     - 22.9
   * - ``pch_n``
     - 32.0
     - 22.2
   * - ``pch``
     - 27.8
     - 19.3
   * - ``wl_en_n``
     - 27.2
     - 18.9
   * - ``act_n``, ``active``, ``active_n``
     - 25.9
     - 18.0
   * - ``sae_n``
     - 22.5
     - 15.6
   * - replica bitline detector, ``rwl_high`` and restart
     - 20.1
     - 14.0

The replica bitline carries the replica sense amplifier's pair gate and the detector's long NMOS gate besides its 16 cells, so it switches 24 fF rather than the 14 fF of a data bitline, and it still falls to ground, since eight replica cells discharge it within the four gates that end the row. The gates inside the timing control switch about 160 fF a read. Crowbar current was found in the Schmitt trigger, whose feedback NMOS fights the input stack at every edge of the replica wordline (7.3 fJ) and whose output rises over about 1 ns, and in the slow rise of ``pch`` (0.4 ns); neither is more than a few fF.

Output latch and completion
---------------------------

The sense amplifier's low output stops near the pair's common source (about 0.5 V at tt), so the output latch starts with a rail-to-rail restoring stage (PMOS inputs on sa_q and sa_qb, cross-coupled NMOS load, reset while sae is low). A NOR set-reset latch with rst follows, then the dout buffer. Each latch raises ``ready`` once it holds the amplifier's decision, and the timing control ANDs the 16 ready signals. No dummy amplifier ends sae, so a column with a large offset is waited for. The complement of ``ready`` (``tail_en``) goes back to the column's own amplifier and opens a switch in series with its tail, so each amplifier stops drawing current at its own decision rather than when ``sae`` falls.

Supplies and the drawn column
-----------------------------

The assembly ``korvel`` has one supply port for each block group: ``vdd_sequencer``, ``vdd_row`` (predecoders and wordline drivers), ``vdd_timing`` (timing control and replica column), ``vdd_cell``, ``vdd_pch`` and ``vdd_sa`` (the three supplies of each column: bit cells, precharge and equalizer, sense amplifier and write driver) and ``vdd_latch``. The energy and standby benches feed each from its own source and print its share; every other bench joins them at one supply.

The column is drawn in Magic by ``layout/column.tcl`` (``make layout``) and every whole-macro bench simulates its extracted netlist (capacitance only) in all 16 places. The bit cell is 4.98 by 1.52 um, so the column is 4.98 um wide and 43.6 um tall (217 um2). The schematic cells inside it carry no estimated wire loads, since the extraction carries the real ones. The replica cells and the one-column read bench carry the extracted figures as estimates.

.. list-table:: Extracted wiring of one column against the first build's estimates
   :header-rows: 1

   * - net
     - extracted
     - estimate of the first build
   * - bl, blb
     - 6.84 and 6.85 fF (0.43 fF a cell)
     - 8 fF (0.5 fF a cell)
   * - each wordline, across one column
     - 1.31 to 1.36 fF
     - 0.5 fF
   * - sae, across one column
     - 1.63 fF (26.1 fF for 16 columns)
     - 0.5 fF (8 fF for 16 columns)
   * - tail_en, within its column
     - 1.19 fF
     - not in the first build
   * - pch_n, wen, din
     - 1.02 fF, 0.99 fF, 0.94 fF
     - 0.5 fF, 0.5 fF, 1 fF

These figures come from ``signoff extract signoff/column.toml column`` on the layout of commit 66e38d6. The wordline and ``sae`` carry more wire than estimated, because the metal3 wordline runs over the whole cell width and ``sae`` crosses the amplifier's full width. Of the ``sae`` figure 0.28 fF is coupling to the ``tail_en`` via island beside the tail.

Departures from the plan
------------------------

A 16-cell bitline is light (about 14 fF with the drawn column's 6.8 fF of wire) and the cell with its 0.15/0.13 um access device reads about 67 uA at tt (``read_current`` bench), so a data bitline falls at about 4 V/ns while the replica loop takes 0.33 to 0.35 ns from the far wordline to ``sae`` at tt. The split at ``sae`` is about 1 V at every corner instead of the planned 130 to 300 mV, and the bitline swing at the end of a read is the full supply instead of the planned 0.5 V. The split row is met by a wide margin, but every read costs the full bitline charge. The minimum-width access device keeps 0.8 of the first build's current, not half, and a longer one that reads a third costs about 0.6 uA of standby at fast (failure note "Minimum-width access device reads 0.8 of the current, not half"). The row now closes about 0.1 ns after ``sae``, which ends the replica bitline's swing and the wordline pulse but not the data bitlines' swing (failure note "Bitline swing stays at the full supply after the early row close").

The cycle budgets of the revised plan (1.0, 0.4, 0.8 and 0.3 ns at slow and 70 C) are missed in every stage. The read at slow and 70 C with the extracted column takes 1.51, 0.53, 1.92 and 0.60 ns, 4.33 ns in all, within the plan's 4.6 ns and the access row's 5 ns (CI run of commit 0d0c248). Stage 3 is the amplifier's output slewing to the restoring stage's trip point, bound by the headroom and loop gain at fs and 0 C and by steering at sf and 70 C (failure note "Smaller tail and load at the same current density"); stage 1 is the sequencer's flip-flop and XOR, the matched act path and the wordline driver, and was not shortened further.

The read energy is 2.24 pJ at tt against the row's 2 pJ and the plan's budget of 1.86 pJ. The shares and what each switches are in the section below; the timing control and the precharge hold most of the gap, and the row stays unmet (failure note "Read energy over 2 pJ").

Read energy
-----------

The energy bench reads rows 0 and 1 in turn at 20 MHz, so every dout toggles, and feeds each block group from its own supply. Each share is printed with its effective switched capacitance E / VDD^2. The figures come from the CI run of commit 0d0c248 at tt with the extracted column, beside the CI run of commit 1b6f088 and the plan's budget.

.. list-table::
   :header-rows: 1

   * - share
     - 1b6f088 (pJ)
     - 0d0c248 (pJ)
     - switched (fF)
     - budget (pJ)
     - what it switches now
   * - sequencer
     - 0.32
     - 0.297
     - 206
     - 0.26
     - seven kit flip-flops clocked every cycle, the write-data clock gate, ``act`` and the address into the predecoders; the synchroniser's clock stops once released
   * - predecoders, wordline drivers, one wordline
     - 0.11
     - 0.098
     - 68
     - 0.11
     - one wordline on 16 minimum-width access gates and the predecoded lines
   * - timing control and replica column
     - 0.59
     - 0.613
     - 426
     - 0.42
     - ``sae``, the replica wordline, ``wl_en``, the replica bitline, ``pch_n``, about 160 fF of its own gates (split by node above) and the four completion group lines
   * - precharge and bitlines
     - 0.33
     - 0.311
     - 216
     - 0.20
     - 16 bitlines swinging the full supply
   * - sense amplifiers and write drivers
     - 0.54
     - 0.348
     - 241
     - 0.32
     - each column's falling output, cut at its own decision
   * - output latches
     - 0.77
     - 0.573
     - 398
     - 0.55
     - the halved restoring stage and latch, ready and its wire to the group's NAND4, and dout into a flip-flop and 10 fF
   * - total
     - 2.67
     - 2.240
     - 1556
     - 1.86
     -

The total includes the bit cells' own supply (0.0007 pJ), which switches only the cells' internal nodes. The read bench's single read at tt (2.23 to 2.24 pJ at 0 and 70 C) agrees with the energy bench.

Bench loads
-----------

The ``gate_cap`` bench switches kit devices of two lengths across the supply and gives the gate capacitance with overlap: 1.68 fF/um for NMOS and 1.44 fF/um for PMOS at 0.13 um, 9.5 fF/um2 of channel and 0.44 fF/um of overlap for NMOS at tt (``signoff sim`` on commit d23885a; the bench has no row, so CI does not run it). The one-column read lumps the other 15 columns from these figures and each column's extracted wire (``sae`` 66.3 fF, ``pch_n`` 27.2 fF, ``wen`` 35 fF, and the other 15 wordline drivers on ``wl_en`` 33 fF). The array carries estimated wire at 0.15 fF/um, the extracted bitline's figure: each ready line runs to its group's NAND4 in the middle of its four columns (1.1 to 1.9 fF), the four group lines from there to the NOR4 beside column 0 (2.2 to 11.2 fF, inside the timing control), and sa_q and sa_qb 5 um down to the latch (0.75 fF each).

Crossings of the ranges
-----------------------

Besides the five corners, the shortest benches of the sense path were run once at the crossings that the supply and temperature ranges allow (``signoff sim`` with ``--at vdd=...``, commit 2e525de, schematic cells, extracted column in the one-column read). Every row held.

.. list-table::
   :header-rows: 1

   * - process, supply
     - sa bench, least headroom (0 C)
     - sa bench, least steering (70 C)
     - one-column read, wrong reads and access
     - write margin
   * - ff, 1.08 V
     - 63.5 mV
     - 99.13%
     - 0, 2.26 ns
     - 486 mV
   * - ss, 1.32 V
     - 52.8 mV
     - 99.21%
     - 0, 2.27 ns
     - 525 mV
   * - fs, 1.32 V
     - 1.95 mV
     - 99.45%
     - not run
     - not run
   * - sf, 1.32 V
     - 116 mV
     - 99.21%
     - 0, 1.84 ns
     - 529 mV

The headroom at fs and 0 C is the thinnest margin of the amplifier, 4.5 mV at 1.08 V and 1.95 mV at 1.32 V.

Real-number model
-----------------

``rtl/korvel_model.sv`` wraps the sequencer's RTL and models the array on its outputs. A read drives ``dout`` with the addressed word ``T_ACCESS_NS`` after the clock edge that raised ``act``, a write stores ``din_q`` at ``a_q``, and ``rst`` clears ``dout``. Each access adds its energy to ``energy_pj``. The parameters are the starred stages of the cycle and the blocks' energies and leakages:

.. list-table::
   :header-rows: 1

   * - parameter
     - equation
     - block run that sets its parts
   * - T_ACCESS_NS
     - T_WORDLINE_NS + T_REPLICA_NS + T_SENSE_NS + T_OUTPUT_NS
     - clk to the far wordline from ``benches/row_path.sp``; the other three from ``benches/column_read.sp``
   * - E_READ_PJ
     - E_SEQUENCER_PJ + E_ROW_PJ + E_TIMING_READ_PJ + 16 E_COLUMN_READ_PJ
     - sequencer and row from ``row_path``, timing control and column (output latch included) from ``column_read``
   * - E_WRITE_PJ
     - E_SEQUENCER_PJ + E_ROW_PJ + E_TIMING_WRITE_PJ + 16 E_COLUMN_WRITE_PJ
     - as for a read
   * - I_STANDBY_UA
     - I_SEQUENCER_UA + 2 I_PREDECODER_UA + 16 I_WORDLINE_DRIVER_UA + I_TIMING_UA + 16 I_COLUMN_UA
     - the idle tails of the same two runs

``row_path`` holds the sequencer's gates, both predecoders, the 16 wordline drivers, the replica column and the timing control, with 16 extracted columns on the wordlines, and reads row 15. ``column_read`` is the one-column read on the extracted column with its own replica timing and output latch. In ``column_read`` the cells start without ``.ic``, so the first read settles them and the column's read energy is taken from the second read. The ``model`` bench (``scripts/model.py``) runs both decks, the whole-macro ``read`` and ``standby`` decks, and the model in Icarus (``benches/model_tb.sv``), all at the corner being judged and from the same netlist, so nothing is reused between corners or benches. It prints every parameter beside the model's and the transistors' access time, read energy and standby current.

Logic verification and flow
---------------------------

``benches/logic_tb.sv`` drives the model through a reset, a fill of every word, 16 back-to-back reads and 600 random cycles from a fixed-seed xorshift generator, with idle cycles, writes followed by reads of the same word and a reset in the middle of a read. A scoreboard checks ``dout`` at every rising edge, so held data and the reset to 0 are checked too, and the model's access counts must match its own. ``benches/reset_tb.sv`` starts every input and ``rst_n`` unknown, holds reset for four cycles and counts unknown bits on ``dout`` and on every sequencer output after the synchroniser releases. The ``logic`` bench runs both on the RTL and on the gate netlist that the transistor benches simulate (converted back to Verilog by ``scripts/spice2v.py``, over the kit's cell models with their specify blocks left out, since Icarus 13 does not accept their ifnone paths).

The ``flow`` bench takes the RTL through the kit's stock OpenROAD flow (``flow/config.mk``, ``flow/constraint.sdc``) to a routed block, times it with one corner loaded at a time (the kit's slow view at 1.08 V and fast view at 1.32 V, with a late derate of 1.05 and an early derate of 0.95) and proves with ABC that the routed netlist is equivalent to the gate netlist of the transistor benches. The flow extracts parasitics at one nominal RC corner, and both corners read that file. The flow's own LVS step is not used.
