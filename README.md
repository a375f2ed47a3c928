# Korvel

Korvel is a 256-bit (16 words of 16 bits) single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices only and run from one supply of 1.08 to 1.32 V over 0 to 70 C. It is the sample buffer of a wearable biosignal patch, so standby current and read energy come first. A word is a row, so every access reads or writes all 16 columns. Reads are self-timed by a replica bitline column that fires sense enable and ends the wordline. The sense amplifier is a source-coupled NMOS pair with a long, sae-switched tail of about 15 uA and a cross-coupled PMOS load, followed by a restoring stage and a set-reset output latch.

## Block diagram

```
 clk rst_n en we addr[3:0] din[15:0]
  |    |   |  |    |         |
+-v----v---v--v----v---------v--+
| sequencer (sg13g2 cells)      |------ act, rst, we_q ------------+
+----+---------------+----------+                                  |
     | a_q[3:0]      | din_q[15:0]                      +----------v----------+
+----v-------+       |                                  | timing control      |
| predecoder |       |                                  | replica column      |
|   x2       |       |                                  | wl_en pch_n sae wen |
+----+-------+       |                                  +---+----+----+---+---+
     |               |                  wl_en               |    |    |   ^
+----v-----------+   |<-------------------------------------+    |    |   | ready[15:0]
| wordline       |   |                                           |    |   |
| drivers x16    |   |   pch_n, wen, sae                         |    |   |
+----+-----------+ +-v-------------------------------------------v----v-+ |
     | wl[15:0]    | column x16: 16 bit cells, precharge and equalizer,  | |
     +------------>| write driver, sense amplifier                       | |
                   +--------------------------+--------------------------+ |
                                              | sa_q, sa_qb                |
                                    +---------v---------+                  |
                                    | output latch x16  |------------------+
                                    +---------+---------+
                                              v dout[15:0]
```

## Results

Every figure below comes from the CI run (`.ci/run`, which calls `signoff run signoff/korvel.toml`) of commit b461134 on a clean clone on 2026-12-25; the CI run of commit 6a112ec, which changed only documents and the pending list, gave the same table. Every figure is from the schematic netlists: xschem leaf cells, SPICE assemblies and the sequencer's gate netlist on the kit's transistor cells. No layout is drawn yet, so no figure comes from an extracted layout, and no model exists yet. "Worst" is the worst value over the corners, temperatures and samples that the row covers. The stretch rows are goals beyond the specification's limits; signoff reports their misses as notes, not as failures. Rows marked not measured have no bench yet and are listed in `signoff/pending`.

| row | figure | limit | worst (where) | status |
|---|---|---|---|---|
| access | read.access_ns | at most 5 ns | 5.1845 ns (slow temp=70) | missed on the schematic |
| split | read.split_mv | at least 100 mV | 1028.2 mV (slow) | met on the schematic |
| offset | offset.offset_mv | at most 12 mV | 7.7154 mV (tt, sigma of 50 samples) | met on the schematic |
| read_snm | snm.read_snm_mv | at least 100 mV | 148.25 mV (fast sample 6) | met on the schematic |
| write_margin | write.margin_mv | at least 250 mV | 368.48 mV (slow) | met on the schematic |
| standby | standby.idd_ua | at most 1.5 uA | 1.0569 uA (fast) | met on the schematic |
| read_energy | energy.read_pj | at most 2 pJ | 2.8845 pJ (tt) | missed on the schematic |
| standby_stretch | standby.idd_ua | at most 0.75 uA | 1.0569 uA (fast) | missed on the schematic (stretch) |
| access_stretch | read.access_ns | at most 3 ns | 5.1845 ns (slow temp=70) | missed on the schematic (stretch) |
| function_tt | march.bit_errors | at most 0 | 0 (tt) | met on the schematic |
| function | march.bit_errors | at most 0 | 0 (tt) | met on the schematic |
| function_bits | march.bits_read | at least 512 | 512 (tt) | met on the schematic |
| model_access | model.access_error_pct | at most 15 % | none | not measured |
| logic_bench | logic.failures | at most 0 | none | not measured |
| logic_reads | logic.reads_checked | at least 32 | none | not measured |
| logic_reset | logic.reset_unknowns | at most 0 | none | not measured |
| flow_route | flow.route_violations | at most 0 | none | not measured |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 ns | none | not measured |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 ns | none | not measured |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 ns | none | not measured |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 ns | none | not measured |
| sa_headroom | sa.headroom_mv | at least 0 mV | 28.572 mV (fs) | met on the schematic |
| sa_steering | sa.steer_pct | at least 99 % | 99.131 % (sf) | met on the schematic |
| offset_fs | offset.offset_mv | at most 12 mV | 8.274 mV (fs, sigma of 50 samples) | met on the schematic |
| sa_latch_set | sa.decision_errors | at most 0 errors | 0 errors (tt) | met on the schematic |
| ready_after_latch | sa.ready_margin_ps | at least 0 ps | 66.17 ps (fast) | met on the schematic |
| write_overlap | march.write_overlap_ps | at most 0 ps | 0 ps (tt) | met on the schematic |
| powerup_precharge | powerup.pch_n_pct | at most 10 % | 5.2077e-05 % (fast) | met on the schematic |
| powerup_wordlines | powerup.wl_max_pct | at most 10 % | 7.8452e-05 % (fast) | met on the schematic |
| powerup_sae | powerup.sae_pct | at most 10 % | 0.00011199 % (fast) | met on the schematic |
| powerup_dout | powerup.dout_max_pct | at most 10 % | 0.00026619 % (fast) | met on the schematic |

The open rows and parts are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, Yosys with read_slang built in, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurements and their tests (`pip install -r requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| command | what it does |
|---|---|
| `make march` | builds the netlists and the sequencer, then runs the march (checkerboard and its inverse written to every row and read back at 20 MHz) at the typical corner and prints bit_errors, bits_read and write_overlap_ps |
| `make layout` | draws the column in Magic and writes its GDS under `build/layout` |
| `make test` | builds the netlists, checks that every typed-out schematic matches its device list and runs the pytest tests |

`signoff run signoff/korvel.toml` runs every bench at every corner of the specification and judges it, and `signoff run signoff/column.toml` judges the drawn column's DRC, LVS and its own read-write bench, as CI does (`.ci/run`).

## Sources

| folder | contents |
|---|---|
| `xschem` | the leaf cells' schematics; bitcell, replica_cell, precharge, write_driver, sense_amp and output_latch are drawn by hand, the predecoder, wordline driver and timing control are still typed out by `xschem/mksch.py` from their device lists in `xschem/src` (`make schematics`) |
| `spice` | hand-written assemblies: column, replica_column, array and korvel |
| `layout` | the drawn column, a Magic Tcl script (`make layout` writes `build/layout/column.gds`) |
| `rtl` | the sequencer in SystemVerilog and its Yosys script |
| `benches` | ngspice decks, one for each figure |
| `scripts` | the read-bench and SNM measurements, the gate-netlist typer and the cell-state typer |
| `signoff` | the configurations of the macro (`korvel.toml`) and of the drawn column (`column.toml`), the locked limits and the open items |
| `doc` | the sense-amplifier design note, the design review and the notes on design failures |
