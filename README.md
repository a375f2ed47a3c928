# Korvel

Korvel is a 256-bit (16 words of 16 bits) single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices only and run from one supply of 1.08 to 1.32 V over 0 to 70 C. It is the sample buffer of a wearable biosignal patch, so standby current and read energy come first. A word is a row, so every access reads or writes all 16 columns. Reads are self-timed by a replica bitline column that fires sense enable and ends the wordline. The sense amplifier is a source-coupled NMOS pair with a long, sae-switched tail of about 16 uA and a cross-coupled PMOS load, followed by a restoring stage and a set-reset output latch, which cuts its own column's tail once it holds the decision.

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

The figures below come from the CI run of commit 0d0c248 (`.ci/run` on a clean clone beside a copy of the shared folder, with an empty HOME, 2026-12-26, 81 minutes on 8 cores), which runs `signoff run` on `signoff/column.toml` and `signoff/korvel.toml`. Both ended SIGNOFF OPEN: every check passed except the rows in `signoff/pending`, and the lock check compared the locked limits. "Extracted column" means the drawn column's extracted netlist (capacitance only) in all 16 places of the schematic array, with every other block from its schematic; "schematic" means a bench of schematic cells alone. Each corner's column holds the worst figure over the temperatures and samples that the row names, and a blank cell is a corner at which the row is not judged. The logic and flow rows have no process corner and stand under tt; the flow times its own slow and fast corners on the kit's Liberty views. The stretch rows gate nothing. The table is written by `scripts/results_table.py` from the run's `spec/values.csv`.

### The macro (`signoff/korvel.toml`)

| row | limit | tt | slow | fast | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 |  |  |  |  | extracted column | met |
| function | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted column | met |
| function_bits | at least 512 | 512 | 512 | 512 | 512 | 512 | extracted column | met |
| access | at most 5 ns | 2.656 | 4.328 | 1.816 | 3.333 | 3.281 | extracted column | met |
| split | at least 100 mV |  | 947.4 |  |  |  | extracted column | met |
| offset | at most 12 mV | 8.148 |  |  |  |  | schematic | met |
| read_snm | at least 100 mV | 230.5 | 244.7 | 185.6 | 237.4 | 171.2 | schematic | met |
| write_margin | at least 250 mV | 490.6 | 350.4 | 635.3 | 359.8 | 480.5 | schematic | met |
| standby | at most 1.5 uA | 0.0305 | 0.002323 | 0.9834 | 0.0135 | 0.1829 | extracted column | met |
| read_energy | at most 2 pJ | 2.24 |  |  |  |  | extracted column | missed, pending |
| standby_stretch | at most 0.75 uA | 0.0305 | 0.002323 | 0.9834 | 0.0135 | 0.1829 | extracted column | missed (stretch) |
| access_stretch | at most 3 ns | 2.656 | 4.328 | 1.816 | 3.333 | 3.281 | extracted column | missed (stretch) |
| model_access | at most 15 % | 4.821 | 4.639 | 0.08293 | 4.748 | 0.437 | model against extracted column | met |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL and gates in Icarus | met |
| logic_reads | at least 32 | 320 |  |  |  |  | RTL and gates in Icarus | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL and gates in Icarus | met |
| flow_route | at most 0 | 0 |  |  |  |  | routed sequencer | met |
| flow_setup_slow | at least 0 ns | 13.65 |  |  |  |  | routed sequencer | met |
| flow_hold_slow | at least 0 ns | 0.271 |  |  |  |  | routed sequencer | met |
| flow_setup_fast | at least 0 ns | 14.43 |  |  |  |  | routed sequencer | met |
| flow_hold_fast | at least 0 ns | 0.1148 |  |  |  |  | routed sequencer | met |
| sa_headroom | at least 0 mV | 64.97 | 63.95 | 59.13 | 125.6 | 6.921 | schematic | met |
| sa_loop_gain | at least 1.5 | 4.083 | 4.362 | 3.962 | 5.176 | 1.792 | schematic | met |
| sa_steering | at least 99 % | 99.19 | 99.08 | 99.28 | 99.05 | 99.39 | schematic | met |
| offset_fs | at most 12 mV |  |  |  |  | 8.14 | schematic | met |
| sa_latch_set | at most 0 errors | 0 | 0 | 0 | 0 | 0 | schematic | met |
| ready_after_latch | at least 0 ps | 116.7 | 220.5 | 73.88 | 159 | 145.1 | schematic | met |
| write_overlap | at most 0 ps | 0 | 0 | 0 | 0 | 0 | extracted column | met |
| powerup_precharge | at most 10 % |  | 9.226e-07 | 5.956e-05 |  |  | extracted column | met |
| powerup_wordlines | at most 10 % |  | 8.597e-06 | 7.648e-05 |  |  | extracted column | met |
| powerup_sae | at most 10 % |  | 2.623e-05 | 0.0001132 |  |  | extracted column | met |
| powerup_dout | at most 10 % |  | 5.113e-07 | 0.0003078 |  |  | extracted column | met |
| column_read_errors | at most 0 |  |  |  |  | 0 | extracted column | met |

In the same CI run the read at slow and 70 C takes 1.51 ns from clk to the far wordline, 0.53 ns to sense enable, 1.92 ns to the restoring stage and 0.60 ns to the last dout, with a bitline split of 945 mV at sense enable, 925 mV left at the decision and a swing of 1.16 V by the end of the read (extracted column). The read energy of 2.24 pJ at tt divides into sequencer 0.30 pJ, predecoders and wordline drivers 0.10, timing control and replica column 0.61, precharge 0.31, sense amplifiers and write drivers 0.35 and output latches 0.57; the row stays open with its analysis in the failure note "Read energy over 2 pJ". Standby at fast divides into sequencer 0.39 uA, bit cells 0.23, output latches 0.10, precharge 0.08, sense amplifiers and write drivers 0.06, timing control 0.06 and row periphery 0.05.

The real-number model follows the transistors within 4.9% on access time at every corner, and its read energy is 4 to 7% above theirs (2.36 against 2.23 pJ for one read at tt). Its standby sum is 3% above the whole macro's at fast and 8% at fs, and further off where the leakage is small (1.6 times at tt, 8 times at slow, where both are under 50 nA); that gap was not traced. Both planted faults of the macro are caught: a sense-amplifier tail drawn twice as wide fails sa_headroom at fs and 0 C (-21.9 mV), and a write-data clock gate enabled by we_q instead of we fails the logic bench (724 failures over the RTL and the gates).

### The drawn column (`signoff/column.toml`)

| item | result |
|---|---|
| DRC (the kit's KLayout deck) | 0 errors |
| LVS | matched, 113 devices, 27 ports |
| area | 216.95 um2 (4.98 by 43.57 um) |
| column_function (column_rw.bit_errors, at most 0) | 0 at every corner, extracted |
| column_bits (column_rw.bits_read, at least 32) | 32 at every corner, extracted |
| sa_cap_mismatch (output_caps, at most 2 %) | 0.66 %: sa_q 5.76 fF, sa_qb 5.79 fF of extracted wire and junction |
| column_lub, column_metal_spacing | not judged by signoff, pending with a `tool:` reason; `make rules` in CI measures 0 LU.b and 0 wide-metal violations, and 12.6 um to the farthest tie |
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
| `benches` | ngspice decks, one for each figure (with two unjudged ones: the read-current sweep and the kit's gate capacitance), and the Icarus benches of the model and the sequencer |
| `scripts` | the read-bench, SNM and output-capacitance measurements, the gate-netlist typer and the cell-state typer, the model, logic and flow benches, the SPICE-to-Verilog converter and the datasheet's plots |
| `signoff` | the configurations of the macro (`korvel.toml`) and of the drawn column (`column.toml`), the locked limits and the open items |
| `doc` | the datasheet (`doc/datasheet.rst`), the design document, the sense-amplifier design note, the design review and the notes on design failures |
