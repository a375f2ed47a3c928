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

Figures from `signoff sim` runs of the schematic netlists (xschem leaf cells, SPICE assemblies and the sequencer's gate netlist on the kit's transistor cells). No layout is drawn yet, so no figure comes from an extracted layout, and no model exists yet.

RESULTS_TABLE

The open rows and parts are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, Yosys with read_slang built in, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurements and their tests (`pip install -r requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| command | what it does |
|---|---|
| `make march` | builds the netlists and the sequencer, then runs the march (checkerboard and its inverse written to every row and read back at 20 MHz) at the typical corner and prints bit_errors, bits_read and write_overlap_ps |
| `make test` | builds the netlists, checks that every schematic matches its source and runs the pytest tests |

`signoff run signoff/korvel.toml` runs every bench at every corner of the specification and judges it, as CI does (`.ci/run`).

## Sources

| folder | contents |
|---|---|
| `xschem/src` | each leaf cell as a device list with the reason for each size |
| `xschem` | the leaf cells' schematics, typed out by `xschem/mksch.py` (`make schematics`) |
| `spice` | hand-written assemblies: column, replica_column, array and korvel |
| `rtl` | the sequencer in SystemVerilog and its Yosys script |
| `benches` | ngspice decks, one for each figure |
| `scripts` | the read-bench and SNM measurements, the gate-netlist typer and the cell-state typer |
| `signoff` | the configuration, the locked limits and the open items |
| `doc` | the sense-amplifier design note, the design review and the notes on design failures |
