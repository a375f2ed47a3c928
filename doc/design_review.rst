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

Third review: the built macro and the read-energy plan
------------------------------------------------------

The macro as built with its drawn column was read again with the energy shares of the CI run of commit 1b6f088 and the read waveforms at four corners (E1 to E6), the plan was revised, and one fresh reader worked failing cases through the revised plan (T1 onwards). T2 to T4 concern the retention mode, which is not built yet. Figures below come from the CI run of commit 0d0c248 with the extracted column unless another run is named; "sa bench" figures are from its schematic cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 37 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - The amplifiers' 0.54 pJ was each tail running until the last of 16 latches completed, nine gates after its own decision.
     - high
     - Each amplifier has a series switch in its tail on ``tail_en``, the complement of its own latch's ready, so its current stops at its own decision. With the smaller load and the earlier trip (T1) the share is 0.35 pJ at tt, 0.05 pJ over the review's 0.30 pJ and 0.03 pJ over the plan's 0.32 pJ. Every amplifier row holds at every corner and both temperature ends, the thinnest being headroom 6.9 mV at fs and 0 C, loop gain 1.79 at fs and 0 C and steering 99.05% at sf and 70 C.
     - ``energy`` (``sa_pj``, ``sa_ff``); ``sa`` at 0 and 70 C (rows sa_headroom, sa_loop_gain, sa_steering); ``offset`` and ``offset_fs``
   * - E2
     - The split at ``sae`` was about 1 V at every corner and the bitlines swung the full supply, since the replica loop is gate delay and the cell reads about 45 uA.
     - high
     - The access device is at the minimum 0.15/0.13 um, eight replica cells discharge the replica bitline and the row is ended from the replica bitline through one gate beside the ``sae`` path. The kit's narrow NMOS keeps 0.8 of the current, not a third, so the split and swing are unchanged: split at slow 947 mV at 0 C and 945 mV at 70 C, swing 1.28 V at tt and 0 C. A third of the current needs a 0.4 um access length, whose off-current adds about 0.6 uA of standby at fast, so it was not taken (failure note "Read energy over 2 pJ"). The write margin (350 mV at slow) and read SNM (171 mV at fs) hold with the pull-up unchanged.
     - ``read`` (``split_mv``, ``bl_swing_mv``) at every corner and both temperature ends; rows write_margin and read_snm
   * - E3
     - Each latch switched about 33 fF a read with its own ``sae`` inverter and a restoring stage and gates sized past their comments.
     - medium
     - The restoring stage and the gates on set and clear are halved and the ready gate's series PMOS are twice its NMOS. Each latch keeps its own ``sae`` inverter at the kit's minimum, because a shared ``sae_n`` line of about 55 fF switches more than 16 minimum inverters. The share is 0.57 pJ against 0.55, with the estimated ready wire included (E5).
     - ``energy`` (``latch_pj``, ``latch_ff``)
   * - E4
     - The drawn pair put A's drains at the strip's ends and B's on one shared contact, so sa_qb carried about twice sa_q's junction, and A sat at a diffusion edge.
     - medium
     - The pair is one diffusion strip of ten fingers, dummy, A A, B B, B B, A A, dummy, each output draining two rows of the same size, the dummies' gates strapped to their outer rows. The extracted sa_q and sa_qb are 5.76 and 5.79 fF, 0.66% apart (28% before).
     - ``output_caps`` in the column's configuration (row sa_cap_mismatch, at most 2%)
   * - E5
     - The one-column read lumped the other 15 columns at about 9 fF/um2 of gate, and the ready, sa_q and sa_qb lines carried no wire.
     - medium
     - The ``gate_cap`` bench measures the kit's gate capacitance with overlap (1.68 fF/um NMOS and 1.44 fF/um PMOS at 0.13 um, 9.5 fF/um2 of channel and 0.44 fF/um of overlap at tt), and the lumped loads follow from it and the extracted wire: ``sae`` 66.3 fF (64 before), ``wl_en`` 33 (24), ``pch_n`` 27.2 (25), ``wen`` 35 (28). The array carries estimated wire on every ready, sa_q and sa_qb line and on the four completion group lines. The model's parameters come from these runs.
     - ``gate_cap`` (``signoff sim`` on commit d23885a; it has no row, so CI does not run it); ``column_read`` and ``model`` at every corner
   * - E6
     - The bitline that should stay high drooped 320 to 350 mV while ``sae`` was high, the pair's kickback, which costs precharge charge and eats into a small split.
     - medium
     - The amplifier's fall ends at its own decision, so the kickback ends there too. The ``sa`` bench prints each bitline's droop at the tail cut and at the end of ``sae`` (at tt 39 and 38 mV at the cut, 13 and 12 mV at the end, against 41 mV at the end with the first build's cells; the bench drives its bitlines through 10 kohm, so a floating bitline in the macro droops more). The split left at the decision is 917 mV at slow and 0 C and 925 mV at 70 C.
     - ``sa`` (``kickback_*``); ``read`` (``split_decision_mv``)
   * - T1
     - Cutting each tail at its own decision saves only about 0.05 pJ, since sae to ready is 1.39 of the 1.52 ns that sae is high, and a shared ``sae_n`` was booked nowhere.
     - high
     - The share is booked as C_out x fall x VDD and cut by three means together: the restoring stage's inputs halved and the tail cut at the column's decision (the output falls 650 to 730 mV before the cut in the ``sa`` bench, about 1 V before), and a 6 um load in place of 10 um with I_SS near 16.5 uA at tt, which the four-finger pair's higher threshold allows (sa_q 5.76 fF of extracted wire and junction, 7.2 fF with the 10 um load). Halving I_SS with the load failed steering and loop gain (failure note "Smaller tail and load at the same current density"). ``sae_n`` stays in each latch (E3).
     - ``energy`` shares at tt; ``sa`` rows at both temperature ends
   * - T2
     - Retention entered asynchronously on sleep runs a write into the clamps.
     - high
     - Not built: the retention mode is later work.
     - none yet
   * - T3
     - A header in the amplifiers' supply eats the headroom at fs and 0 C.
     - high
     - Not built: the retention mode is later work.
     - none yet
   * - T4
     - A fixed first access after wake-up fails when sleep falls close to an edge.
     - medium
     - Not built: the retention mode is later work.
     - none yet
   * - T5
     - A minimum-width access device reads about half the current, not a third, so the precharge budget is optimistic.
     - medium
     - The sweep of read current against the access device's W and L at tt and slow is in the design document: the minimum width reads 0.8 of the old current, not half. The precharge share is 0.31 pJ against the 0.20 pJ budget and stays over it (E2).
     - ``read_current`` (``signoff sim`` at tt and slow on commit 75466a2; it has no row, so CI does not run it); ``energy`` (``pch_pj``); ``write`` at every corner

CPU time
--------

The figures below come from the CI run of commit 0d0c248 (``.ci/run`` on a clean clone beside a copy of the shared folder, with an empty HOME, 2026-12-26, 8 cores): the time from each run's deck being written to its log being closed, one ngspice thread a run, beside the same figure from the CI run of commit 1b6f088. The machine was not idle during this run. Two design runs of the sense amplifier's offset shared it for its first 23 minutes, two checking runs for its first 7 minutes, and two runs of the datasheet's curves from its 17th minute to its end, so up to 12 simulations shared 8 cores and every per-run figure includes time spent waiting for a core. The benches that changed in this revision were therefore run again alone on the same machine, four at a time on 8 cores (``signoff sim -j 4`` of sa, energy, column_read and offset on the same circuit), and those figures are in the last column.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes in all, 0d0c248
     - longest run, minutes
     - 1b6f088
     - alone, 0d0c248
   * - march (reltol=1e-4)
     - 5
     - 347.7
     - 72.5
     - 275.9
     - 
   * - read (0 and 70 C, and the slow corner's own run)
     - 11
     - 57.5
     - 5.7
     - 44.0
     - 
   * - model (row path, one-column read, read, standby and Icarus)
     - 5
     - 57.3
     - 12.1
     - 41.4
     - 
   * - offset (tt, fs at 0 and 70 C)
     - 150
     - 46.2
     - 0.52
     - 39.7
     - 36.1
   * - standby
     - 5
     - 14.4
     - 3.1
     - 12.0
     - 
   * - energy
     - 1
     - 8.7
     - 8.7
     - 6.3
     - 6.1
   * - sa (0 and 70 C)
     - 15
     - 7.0
     - 0.68
     - 5.0
     - 5.2
   * - column_read (10 samples at fs)
     - 10
     - 4.3
     - 0.62
     - 3.5
     - 3.3
   * - powerup
     - 2
     - 2.5
     - 1.5
     - 2.2
     - 
   * - write
     - 5
     - 1.0
     - 0.25
     - 1.1
     - 
   * - snm
     - 150
     - 0.7
     - 0.01
     - 1.5
     - 
   * - flow (OpenROAD on up to 8 threads, wall time)
     - 1
     - 1.7
     - 1.7
     - 1.0
     - 
   * - logic
     - 1
     - under 0.1
     - under 0.1
     - under 0.1
     - 

The column's configuration took 11.9 minutes for its five read-write runs and 14.6 minutes for its two planted faults, and the macro's two planted faults 4.9 minutes. The whole run took 80.8 minutes of wall time and 484.5 CPU-minutes (user time of ``.ci/run``, which counts only its own processes and so is not raised by the sharing), against 74.4 minutes and 458 CPU-minutes for commit 1b6f088. No bench run alone grew by more than 10% (sa 4% with a second copy of the amplifier for its balance point, the others smaller or less); the rise of the wall-time figures above is the sharing. Four of the marches had used 56.6 to 57.4 CPU-minutes each in the process table a few minutes before they ended, against 54 to 58 CPU-minutes a corner before. The read_current and gate_cap benches have no row, so CI does not run them; each takes seconds. The whole run still misses both time targets: about twice the 220 CPU-minutes that a 2-core machine ends within CI's limit, with the march 60% of it.
