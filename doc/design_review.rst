Design review
=============

The plan of Korvel was reviewed before design work by readers who had only the specification and the plan. They worked concrete cases through it and reported the faults below, each with its failing case. A second reading of the plan added C1 to C3. The table gives each fault, its severity, the fix that the design carries and the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A sampled read SNM row with no corners runs at the typical corner alone, so a cell whose worst sample is 80 mV at fs and 70 C would pass.
     - high
     - The read SNM row names all five corners, so 30 samples run at each.
     - ``snm`` bench, 150 points in the signoff report
   * - R2
     - With the tail switched hard on, the pair's overdrive is 0.45 to 0.7 V. Full steering then needs a split near 1 V, headroom fails and the load's mismatch through a gm ratio of about 4.5 puts the offset near 20 mV.
     - high
     - The tail is a long NMOS that sets I_SS near 15 uA, the pair runs near 0.1 V overdrive and the load has L of at least 0.3 um.
     - ``sa`` bench (I_SS, pair overdrive, gm ratio, applied inputs), ``offset`` at tt and fs, ``read`` at slow
   * - R3
     - At the end of a write, precharge followed act's fall through one gate while the wordline fell 0.5 ns later, so the equalizer shorted the written bitline pair under an open row.
     - high
     - wl_en and wen fall first, and precharge restarts only once the far end of the replica wordline is seen low.
     - ``march`` prints write_overlap_ps, held at zero at every corner (row write_overlap)
   * - R4
     - There was no reset. The sequencer and the output latches start unknown, and act may power up high with the clock low.
     - high
     - rst_n is asserted asynchronously and released synchronously. Reset holds precharge on, wordlines and sae low and dout at 0.
     - ``powerup`` bench at slow and fast (rows powerup_*); the Icarus reset test is not built yet (pending)
   * - R5
     - 23 clocked flip-flops cost 0.73 pJ a cycle, and an open wordline and sae add more, for 2.2 to 3.2 pJ a read.
     - high
     - The din registers sit behind the kit's clock gate, the wordline ends at done and sae ends once every column has latched.
     - ``energy`` prints the total and the sequencer's share
   * - R6
     - A 64-cycle march of about 3,000 PSP devices may take 20 to 110 CPU-minutes, past the default run limit.
     - high
     - A four-cycle march is timed at the slow corner first and the benches' minutes are set from it.
     - CPU times below
   * - R7
     - Replica cells with a node tied to vss discharge without a pull-down in series, and a light replica wordline and bitline gave a split of 90 to 102 mV at slow.
     - high
     - Replica cells hold 0 through their own pull-down, the replica wordline and bitline carry a data row's and column's load, and the split target is 130 mV at slow.
     - ``read`` prints split_mv at columns 0 and 15 and the far-end wordline times
   * - R8
     - At fs the NMOS threshold falls while the PMOS one rises, so a load that passes at slow can leave the pair in triode at fs.
     - medium
     - headroom_mv is held at every corner, the load is sized at fs and the offset row is repeated at fs.
     - ``sa`` at every corner (row sa_headroom), ``offset`` at fs (row offset_fs)
   * - R9
     - The offset budget left the load unsized and omitted the W and L mismatch, which adds about 2 mV at minimum length.
     - medium
     - Load L of at least 0.3 um, sized from the simulated gm ratio, with a budget of 10.4 mV including W and L.
     - ``offset`` at tt and fs, ``sa`` prints gm of pair and load
   * - R10
     - Both amplifier outputs first fall by about \|VTP\|, so the output that must stay high dips near 0.6 V at slow, where a set-reset latch fed directly would switch.
     - medium
     - The output latch reads the amplifier through a restoring stage with a low trip point.
     - ``read`` reads one word twice with dout probed
   * - R11
     - The access table added stages that run in parallel, so a model summing the table would start 10% high.
     - low
     - The read path's stages are marked and sum to 3.0 ns, and the model sums only those.
     - model bench, not built yet (pending)
   * - R12
     - pch_n needs two gates, not one.
     - low
     - Budgeted as two gates. C1 later removed done from pch_n.
     - ``march`` with pch_n probed
   * - C1
     - By pch_n = act and not done, precharge restarts 0.15 ns after done, before sae and with the row still open, so the split is erased while the amplifier decides. In writes it fights the write drivers.
     - high
     - done no longer gates pch_n. In reads precharge restarts once every column has latched and the replica wordline is low, in writes once act, wen and the replica wordline are low.
     - ``march`` at every corner (row write_overlap, precharge never on under an open row), ``read`` (split_mv)
   * - C2
     - After a decision the low amplifier output cannot fall below the pair's common source (about 0.4 V at 1.2 V, 0.52 V at 1.32 V), so an inverter tripping at 0.3 VDD never sets the latch.
     - high
     - The output latch starts with a rail-to-rail stage reset by sae (PMOS inputs on sa_q and sa_qb, cross-coupled NMOS load).
     - ``sa`` bench, amplifier loaded by the output latch, at every corner and so at 1.08 V and 1.32 V (row sa_latch_set), and ``march``
   * - C3
     - A dummy amplifier on the replica bitline sees about 0.5 V and ends sae before a data amplifier with 3-sigma offset has latched.
     - high
     - No dummy amplifier. sae ends when all 16 output latches report ready, and that completion is held until act falls.
     - ``sa`` bench at every corner (row ready_after_latch: ready rises 66 to 176 ps after the latch state in the schematic runs of the sa bench), ``march`` and ``read``; no whole-macro bench has mismatch yet, so a slow column with offset is not simulated in the macro

Review of the design as built
-----------------------------

The design as built (the Korvel design document) changes the plan in its cycle, timing control, replica column, output latch and completion. It was read again against the specification and the plan by a reviewer who had no part in it and ran no simulation. Its cases are below. D1 and D3 came from a first wording of the design document that left out parts of the circuit, and the circuit already had the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - If wl_en took only the delayed act, the row would reopen for the predecoder delay after act falls, once done has cleared, and precharge would fight it.
     - high
     - Already in the circuit: wl_en also takes the undelayed act (``go``), so it falls with act. The document now says so.
     - ``read`` bench at tt and slow: one rise of the selected and replica wordlines per access (probed)
   * - D2
     - With a full bitline swing the read energy recomputes to about 1.95 pJ against 2 pJ, with no margin.
     - medium
     - The case held. The energy bench gives 2.88 pJ at tt (schematic), so the row is unmet and in the pending list. A run with the array's supply split by block puts the output latches at 0.91 pJ and the precharge at 0.43 pJ; the fix waits for the tuning of the sense path (failure note "Read energy over 2 pJ").
     - ``energy`` bench (row read_energy, pending)
   * - D3
     - If the sequencer's act toggles and address registers had no reset, act would stay unknown in Icarus and power up anywhere in ngspice.
     - medium
     - Already in the RTL: every register is reset asynchronously by the synchronised reset. The document now says so.
     - ``powerup`` bench at slow and fast; the Icarus reset test is pending
   * - D4
     - The Schmitt detector's lower trip point at ff may lie above the access threshold, so precharge could restart under a row that is still partly open.
     - medium
     - None needed if the overlap stays zero.
     - ``march`` prints write_overlap_ps at every corner (row write_overlap)

Second review: the first build against the revised plan
-------------------------------------------------------

The first build was read as a designer reads it, with benches rerun at other corners and temperatures, and the plan was revised. One fresh reader then took the specification, the locked limits and the revised plan and worked failing cases through them. The findings and what the design now carries are below. Figures named here come from the runs given in the last column; the README's results table gives the CI run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - N1
     - Read access was 5.18 ns at slow and 70 C on the schematic, over the 5 ns row before any extraction.
     - high
     - The wl_en margin stage is gone (act already trails the address by the sequencer's XOR and two gates), ``sae`` comes from the replica detector two gates ahead of ``done``, the load is 10/0.15 um with a 0.15/1.0 um tail, and the output latch drives ``dout`` from ``state_n`` through one inverter. With the extracted column the read is 4.41 ns at slow and 70 C (CI run of commit dd00b24): clk to wordline 1.47 ns, wordline to ``sae`` 0.63 ns, ``sae`` to the restoring stage 1.94 ns and on to the last dout 0.46 ns. The row is met. The stage budgets of 1.0, 0.4, 0.8 and 0.3 ns are not: stage 3 is the amplifier's output slewing into its load, and more I_SS or a smaller load fails the headroom and loop-gain rows at fs and 0 C (failure note "Sense amplifier speed against headroom").
     - ``read`` prints the four stage times at every corner and both temperature ends (rows access, access_stretch)
   * - N2
     - Read energy was 2.88 pJ at tt against 2 pJ.
     - high
     - Three attempts, each recorded in the failure note "Read energy over 2 pJ": leaner latch and timing drivers (2.52 pJ, schematic), the extracted column with the faster timing (2.65 pJ), and a weaker cell with a third of the load's gate area (2.45 pJ on the schematic, at the cost of headroom at fs). The CI run of commit dd00b24 gives 2.67 pJ with the extracted column. The row stays unmet and in the pending list.
     - ``energy`` prints every share from block supplies (row read_energy)
   * - N3
     - The bitlines swing about 1 V at every corner, so the amplifier only slews and the swing costs most of the precharge energy.
     - high
     - Not met. A bitline of about 14 fF (6.5 fF of it wire in the drawn column) and a cell current near 45 uA fall 1 V in 0.3 ns at tt, while the replica loop keeps the row open about 0.5 ns. Holding 0.4 V needs a cell three times weaker, which the write margin row does not allow with this cell ratio; a 0.2 um access length left the precharge share unchanged. The split at slow stays far above 130 mV.
     - ``read`` prints bl_swing_mv and split_mv; ``column_read`` prints both under mismatch at fs
   * - N4
     - Headroom and steering were held only at each corner's own temperature; headroom was -0.56 mV with a loop gain of 1.18 at fs and 0 C, steering 98.9% at sf and 70 C.
     - medium
     - The load was resized at fs and 0 C and steering checked at sf and 70 C. The rows sa_headroom, sa_steering and offset_fs run at 0 and 70 C, and a new row sa_loop_gain holds 1.5 or more at both ends.
     - ``sa`` at every corner, 0 and 70 C; ``offset`` at fs, 0 and 70 C
   * - N5
     - The common-mode rejection was 54 dB by hand and 17 dB in the transient, with nothing to explain the gap.
     - medium
     - The ``sa`` bench prints it three ways with one stated gm mismatch (hand, small-signal at the same balance point, transient), and the sense-amplifier document explains the gaps. The old 17 dB compared a read with a second read that started before the common source had recovered.
     - ``sa`` (cmrr_hand_db, cmrr_ss_db, cmrr_db)
   * - N6
     - No leaf schematic had a wire.
     - medium
     - Every leaf cell is a drawn schematic with wires and the reasons beside the devices. The predecoder, wordline driver and timing control were drawn last, device for device from their former device lists (netgen reported the netlists matching before the lists were removed).
     - ``grep -c '^N ' xschem/CELL.sch``
   * - N7
     - CI took 62.6 minutes, each march 53 to 62 CPU-minutes.
     - medium
     - The read bench is two reads from cells loaded with ``.ic``, the energy bench five reads, the offset search 11 halvings. The march's run at the default tolerance is recorded in the failure note on time steps. Measured times are in the table below.
     - the CI run's time and every bench's CPU time below
   * - N8
     - Standby was 1.06 uA at fast with no breakdown by block.
     - low
     - The standby bench prints the share of each block supply. The sequencer's kit cells are the largest leaker (0.38 of 1.04 uA at fast, CI run of commit dd00b24), ahead of the 256 cells (0.23 uA); the stretch row stays missed.
     - ``standby`` (row standby, standby_stretch)
   * - S1
     - In weak inversion the pair steers at most 98.6% of the tail at 1.5 times the square-law split.
     - high
     - The tail current rose to about 18 uA at tt, which puts the pair nearer moderate inversion; steering is 99.0% or more at every corner and both temperature ends, with its least at sf and slow at 70 C. A lower pair W/L raised steering but failed headroom at fs and 0 C.
     - ``sa`` prints vov_pair_mv (2 I_D/gm) and loop_gain (rows sa_steering, sa_loop_gain)
   * - S2
     - The old energy lines were below what their nodes must switch.
     - high
     - The energy bench prints the share of every block supply. Its figures, not the plan's lines, are recorded.
     - ``energy``
   * - S3
     - The model's block runs stay schematic while its transistor read uses the extracted column.
     - medium
     - The ``model`` bench takes stages 2 to 4 from the one-column read on the extracted column and stage 1 from a wordline-path deck (sequencer, predecoders, 16 wordline drivers and timing control) loaded by 16 extracted columns, at the corner being judged, and runs the whole-macro read beside it.
     - ``model`` at every corner (row model_access)
   * - S4
     - The energy bench probed devices, which the extracted column renumbers.
     - medium
     - The column has three supplies (vdd_cell, vdd_pch, vdd_sa), and ``korvel`` has one supply port for each block group. No whole-macro bench probes a device.
     - ``energy`` and ``standby`` on the extracted column
   * - S5
     - The old CPU table left out benches and booked the read and energy runs short.
     - medium
     - The table below is measured, bench by bench.
     - table below
   * - S6
     - The offset table's root sum of squares was written as 10.4 mV; it is 9.9 mV.
     - low
     - Corrected in the plan.
     - none

CPU time
--------

Finding N7 asks for every bench's measured time and the CI run's time. The figures below come from the CI run of commit 1b6f088 (``.ci/run`` on a clean clone with an empty HOME, 2026-12-26, the machine otherwise idle, 8 cores): the time from each run's deck being written to its log being closed, one ngspice thread a run. With the cores shared that is the run's CPU time to within the time it waited for a core.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes in all
     - longest run, minutes
   * - march (reltol=1e-4)
     - 5
     - 275.9
     - 57.5
   * - read (0 and 70 C, and the slow corner's own run)
     - 11
     - 44.0
     - 4.5
   * - model (row path, one-column read, read, standby and Icarus)
     - 5
     - 41.4
     - 8.9
   * - offset (tt, fs at 0 and 70 C)
     - 150
     - 39.7
     - 0.37
   * - standby
     - 5
     - 12.0
     - 3.0
   * - energy
     - 1
     - 6.3
     - 6.3
   * - sa (0 and 70 C)
     - 15
     - 5.0
     - 0.41
   * - column_read (10 samples at fs)
     - 10
     - 3.5
     - 0.42
   * - powerup
     - 2
     - 2.2
     - 1.3
   * - snm
     - 150
     - 1.5
     - 0.01
   * - write
     - 5
     - 1.1
     - 0.28
   * - flow (OpenROAD on up to 8 threads, wall time)
     - 1
     - 1.0
     - 1.0
   * - logic
     - 1
     - under 0.1
     - under 0.1

The column's configuration took 155 s for its five read-write runs and 274 s for its two planted faults, and the macro's two planted faults took 62 s. The whole run took 74.4 minutes of wall time and 458 CPU-minutes (user time of ``.ci/run``), within CI's limit of 120 minutes a run on this machine. It missed both time targets. The march is 60% of it, at 54 to 58 CPU-minutes a corner against 30. The whole run is about twice the 220 CPU-minutes that a 2-core machine ends within CI's limit, so on such a machine it would take about 230 minutes and not land. This machine ran the unchanged decks about 1.35 times slower than the one of the CI run of commit dd00b24 (offset 39.7 against 27.5 CPU-minutes for the same 150 runs, standby 12.0 against 8.8), which accounts for most of the rise from that run's 318 CPU-minutes. The model bench adds 41 CPU-minutes, about half of it the whole-macro read and standby that it must run again at each corner.
