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

The figures below come from the CI run of commit dd00b24 (`.ci/run` on a clean clone with an empty HOME, 2026-12-26, 57 minutes on 8 cores), which runs `signoff run` on `signoff/column.toml` and `signoff/korvel.toml`. That run ended SIGNOFF OPEN for the column and SIGNOFF FAIL for the macro, because its power-up bench stopped on a time step at the fast corner. The power-up rows below come instead from `signoff sim` of the power-up bench at slow and fast on commit 1fa2fce, which adds a convergence aid to that deck and changes nothing else (failure note "Time step failure in the power-up ramp"). "Extracted" means the drawn column's extracted netlist (capacitance only) in all 16 places of the schematic array, with every other block from its schematic; "schematic" means a bench of schematic cells alone. The stretch rows gate nothing. Rows marked not built are in `signoff/pending`.

### The macro (`signoff/korvel.toml`)

| row | figure | limit | worst (where) | netlist | status |
|---|---|---|---|---|---|
| access | read.access_ns | at most 5 ns | 4.413 ns (slow, 70 C) | extracted | met |
| split | read.split_mv | at least 100 mV | 1013 mV (slow) | extracted | met |
| offset | offset.offset_mv | at most 12 mV | 7.54 mV (tt, sigma of 50 samples) | schematic | met |
| read_snm | snm.read_snm_mv | at least 100 mV | 148.3 mV (fast, sample 6) | schematic | met |
| write_margin | write.margin_mv | at least 250 mV | 368.5 mV (slow) | schematic | met |
| standby | standby.idd_ua | at most 1.5 uA | 1.040 uA (fast) | extracted | met |
| read_energy | energy.read_pj | at most 2 pJ | 2.665 pJ (tt) | extracted | missed, pending |
| standby_stretch | standby.idd_ua | at most 0.75 uA | 1.040 uA (fast) | extracted | missed (stretch) |
| access_stretch | read.access_ns | at most 3 ns | 4.413 ns (slow, 70 C) | extracted | missed (stretch) |
| function_tt | march.bit_errors | at most 0 | 0 (tt) | extracted | met |
| function | march.bit_errors | at most 0 | 0 (every corner) | extracted | met |
| function_bits | march.bits_read | at least 512 | 512 (every corner) | extracted | met |
| model_access | model.access_error_pct | at most 15 % | none | | not built, pending |
| logic_bench, logic_reads, logic_reset | logic.* | | none | | not built, pending |
| flow_route, flow_setup_*, flow_hold_* | flow.* | | none | | not built, pending |
| sa_headroom | sa.headroom_mv | at least 0 mV | 4.46 mV (fs, 0 C) | schematic | met |
| sa_loop_gain | sa.loop_gain | at least 1.5 | 1.96 (fs, 0 C) | schematic | met |
| sa_steering | sa.steer_pct | at least 99 % | 99.04 % (sf, 70 C) | schematic | met |
| offset_fs | offset.offset_mv | at most 12 mV | 7.60 mV (fs, 70 C, sigma of 50 samples) | schematic | met |
| sa_latch_set | sa.decision_errors | at most 0 | 0 (every corner) | schematic | met |
| ready_after_latch | sa.ready_margin_ps | at least 0 ps | 67 ps (fast) | schematic | met |
| write_overlap | march.write_overlap_ps | at most 0 ps | 0 ps (every corner) | extracted | met |
| column_read_errors | column_read.wrong_reads | at most 0 | 0 (fs, every one of 10 samples) | extracted | met |
| powerup_precharge | powerup.pch_n_pct | at most 10 % | 6.0e-05 % (fast) | extracted | met (`signoff sim`, 1fa2fce) |
| powerup_wordlines | powerup.wl_max_pct | at most 10 % | 7.8e-05 % (fast) | extracted | met (`signoff sim`, 1fa2fce) |
| powerup_sae | powerup.sae_pct | at most 10 % | 1.4e-04 % (fast) | extracted | met (`signoff sim`, 1fa2fce) |
| powerup_dout | powerup.dout_max_pct | at most 10 % | 2.7e-04 % (fast) | extracted | met (`signoff sim`, 1fa2fce) |

In the same CI run the read at slow and 70 C takes 1.47 ns from clk to the far wordline, 0.63 ns to sense enable, 1.94 ns to the restoring stage and 0.46 ns to the last dout, with a bitline split of 1.01 V at sense enable and a swing of 1.16 V by the end of the read (extracted). The read energy divides into sequencer 0.32 pJ, predecoders and wordline drivers 0.11, timing control and replica column 0.59, precharge 0.33, sense amplifiers and write drivers 0.54 and output latches 0.77. Standby at fast divides into sequencer 0.38 uA, bit cells 0.23, output latches 0.16, precharge 0.09, sense amplifiers and write drivers 0.07, timing control 0.06 and row periphery 0.05.

### The drawn column (`signoff/column.toml`)

| item | result |
|---|---|
| DRC (the kit's KLayout deck) | 0 errors |
| LVS | matched, 112 devices, 26 ports |
| area | 217.1 um2 (4.98 by 43.6 um) |
| column_function (column_rw.bit_errors, at most 0) | 0 at every corner, extracted |
| column_bits (column_rw.bits_read, at least 32) | 32 at every corner, extracted |
| column_lub, column_metal_spacing | not judged by signoff, pending with a `tool:` reason; `make rules` in CI measures 0 LU.b and 0 wide-metal violations, and 12.4 um to the farthest tie |
| planted faults | both caught: a dropped bitline contact (LVS) and exchanged amplifier outputs (column_function at every corner) |

![drawn column](doc/column_layout.png)

## Set-up and use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, Magic, Yosys with read_slang built in, Icarus Verilog 13 and OpenROAD, with OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy, matplotlib and pytest runs the measurements, plots and tests (`pip install -r requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| command | what it does |
|---|---|
| `make march` | builds the netlists and the sequencer, then runs the march (checkerboard and its inverse written to every row and read back at 20 MHz) at the typical corner and prints bit_errors, bits_read and write_overlap_ps |
| `make layout` | draws the column in Magic and writes its GDS under `build/layout` |
| `make test` | builds the netlists and runs the pytest tests |
| `make curves` | sweeps standby against temperature and the read against supply with `signoff sim` and writes the datasheet's plots under `doc` |

`signoff run signoff/korvel.toml` runs every bench at every corner of the specification and judges it, and `signoff run signoff/column.toml` judges the drawn column's DRC, LVS and its own read-write bench, as CI does (`.ci/run`).

## Sources

| folder | contents |
|---|---|
| `xschem` | the leaf cells' schematics, drawn with wires |
| `spice` | hand-written assemblies: column, replica_column, array and korvel |
| `layout` | the drawn column, a Magic Tcl script (`make layout` writes `build/layout/column.gds`) |
| `rtl` | the sequencer in SystemVerilog with its Yosys script, and the macro's real-number model |
| `flow` | the sequencer's configuration and constraints for the stock OpenROAD flow |
| `benches` | ngspice decks, one for each figure, and the Icarus benches of the model and the sequencer |
| `scripts` | the read-bench and SNM measurements, the gate-netlist typer and the cell-state typer, the model, logic and flow benches, the SPICE-to-Verilog converter and the datasheet's plots |
| `signoff` | the configurations of the macro (`korvel.toml`) and of the drawn column (`column.toml`), the locked limits and the open items |
| `doc` | the sense-amplifier design note, the design review and the notes on design failures |
