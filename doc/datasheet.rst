Korvel datasheet
================

Korvel is a 256-bit single-port SRAM hard macro (16 words of 16 bits) on IHP SG13G2, built from sg13_lv devices only. It runs from one supply of 1.08 to 1.32 V over 0 to 70 C and is the sample buffer of a wearable patch, so its standby current and read energy are the figures that matter most. Every access reads or writes a whole word, which is one row of 6T cells. Reads are self-timed by a replica bitline. The sequencer is synthesised to the kit's sg13g2 standard cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - a rising edge starts an access, the falling edge ends it
   * - rst_n
     - input
     - asynchronous reset, active low, released on the second rising edge of clk; clears the sequencer and sets dout to 0
   * - en
     - input
     - access enable, sampled at the rising edge; low leaves the macro idle
   * - we
     - input
     - 1 writes din to the addressed word, 0 reads it
   * - addr[3:0]
     - input
     - word address
   * - din[15:0]
     - input
     - write data
   * - dout[15:0]
     - output
     - read data, held until the next read and unchanged by writes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Timing
------

Inputs are sampled at the rising edge of clk. An enabled cycle raises ``act`` inside the macro at that edge and ends it at the falling edge, so clk must stay high long enough for the read to finish (5 ns covers the worst corner, whose access is 4.3 ns). A read puts the word on ``dout`` one access time after the edge. The constraints of the sequencer assume a 50 ns clock (20 MHz) with inputs launched 10 ns after the previous edge. In a read the wordline closes as soon as the replica bitline fires the sense amplifiers. In a write it stays open until act falls.

.. code-block:: text

                    ____________            ____________            ______
   clk     ________|            |__________|            |__________|
           ____ _______________________ _______________________ __________
   en, we, ____X_read A________________X_write B, din D________X_idle_____
   addr, din
                    ____________            ____________
   act     ________|            |__________|            |_________________
                      __                      _________
   wl      __________|  |____________________|         |__________________
                     row A                   row B
           ______________ _______________________________________________
   dout    __previous____X_word A, held through the write________________
                   |<--->|
                   access

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - clock period
     - 50 ns or more (20 MHz), as constrained in the flow
     - ``flow/constraint.sdc``
   * - clk high time
     - at least the access time at the operating corner (4.3 ns at slow and 70 C)
     - ``read`` bench, CI run of commit 0d0c248
   * - input setup and hold at clk
     - met with 10 ns input delay in a 50 ns cycle at the kit's slow and fast views with a 5% derate (worst hold slack 0.11 ns)
     - ``flow`` bench, CI run of commit 0d0c248
   * - reset
     - rst_n low for at least one clk edge; the first access may start on the third rising edge after release
     - ``logic`` bench (reset test), CI run of commit 0d0c248

Results
-------

Every row of the specification and of the project at every corner, from the CI run of commit 0d0c248 (``.ci/run`` on a clean clone beside a copy of the shared folder, with an empty HOME, 2026-12-26). Both sign-off configurations ended SIGNOFF OPEN, with only the rows of the open-items list unmet. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C), fast (ff, 1.32 V, 70 C), sf (1.08 V, 0 C) and fs (1.08 V, 70 C). Each cell holds the worst figure over the temperatures and samples that the row names, and a blank cell is a corner at which the row is not judged. "Extracted column" is the drawn column's extracted netlist (capacitance only) in all 16 places of the schematic array, with every other block from its schematic; "schematic" is a bench of schematic cells alone. The logic and flow rows have no process corner and stand under tt. The table is written by ``scripts/results_table.py`` from the run's ``spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - sf
     - fs
     - source
     - status
   * - function_tt
     - at most 0
     - 0
     -
     -
     -
     -
     - extracted column
     - met
   * - function
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
     - met
   * - function_bits
     - at least 512
     - 512
     - 512
     - 512
     - 512
     - 512
     - extracted column
     - met
   * - access
     - at most 5 ns
     - 2.656
     - 4.328
     - 1.816
     - 3.333
     - 3.281
     - extracted column
     - met
   * - split
     - at least 100 mV
     -
     - 947.4
     -
     -
     -
     - extracted column
     - met
   * - offset
     - at most 12 mV
     - 8.148
     -
     -
     -
     -
     - schematic
     - met
   * - read_snm
     - at least 100 mV
     - 230.5
     - 244.7
     - 185.6
     - 237.4
     - 171.2
     - schematic
     - met
   * - write_margin
     - at least 250 mV
     - 490.6
     - 350.4
     - 635.3
     - 359.8
     - 480.5
     - schematic
     - met
   * - standby
     - at most 1.5 uA
     - 0.0305
     - 0.002323
     - 0.9834
     - 0.0135
     - 0.1829
     - extracted column
     - met
   * - read_energy
     - at most 2 pJ
     - 2.24
     -
     -
     -
     -
     - extracted column
     - missed, pending
   * - standby_stretch
     - at most 0.75 uA
     - 0.0305
     - 0.002323
     - 0.9834
     - 0.0135
     - 0.1829
     - extracted column
     - missed (stretch)
   * - access_stretch
     - at most 3 ns
     - 2.656
     - 4.328
     - 1.816
     - 3.333
     - 3.281
     - extracted column
     - missed (stretch)
   * - model_access
     - at most 15 %
     - 4.821
     - 4.639
     - 0.08293
     - 4.748
     - 0.437
     - model against extracted column
     - met
   * - logic_bench
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL and gates in Icarus
     - met
   * - logic_reads
     - at least 32
     - 320
     -
     -
     -
     -
     - RTL and gates in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL and gates in Icarus
     - met
   * - flow_route
     - at most 0
     - 0
     -
     -
     -
     -
     - routed sequencer
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 13.65
     -
     -
     -
     -
     - routed sequencer
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.271
     -
     -
     -
     -
     - routed sequencer
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 14.43
     -
     -
     -
     -
     - routed sequencer
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.1148
     -
     -
     -
     -
     - routed sequencer
     - met
   * - sa_headroom
     - at least 0 mV
     - 64.97
     - 63.95
     - 59.13
     - 125.6
     - 6.921
     - schematic
     - met
   * - sa_loop_gain
     - at least 1.5
     - 4.083
     - 4.362
     - 3.962
     - 5.176
     - 1.792
     - schematic
     - met
   * - sa_steering
     - at least 99 %
     - 99.19
     - 99.08
     - 99.28
     - 99.05
     - 99.39
     - schematic
     - met
   * - offset_fs
     - at most 12 mV
     -
     -
     -
     -
     - 8.14
     - schematic
     - met
   * - sa_latch_set
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - ready_after_latch
     - at least 0 ps
     - 116.7
     - 220.5
     - 73.88
     - 159
     - 145.1
     - schematic
     - met
   * - write_overlap
     - at most 0 ps
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
     - met
   * - powerup_precharge
     - at most 10 %
     -
     - 9.226e-07
     - 5.956e-05
     -
     -
     - extracted column
     - met
   * - powerup_wordlines
     - at most 10 %
     -
     - 8.597e-06
     - 7.648e-05
     -
     -
     - extracted column
     - met
   * - powerup_sae
     - at most 10 %
     -
     - 2.623e-05
     - 0.0001132
     -
     -
     - extracted column
     - met
   * - powerup_dout
     - at most 10 %
     -
     - 5.113e-07
     - 0.0003078
     -
     -
     - extracted column
     - met
   * - column_read_errors
     - at most 0
     -
     -
     -
     -
     - 0
     - extracted column
     - met

The drawn column passes the kit's DRC and LVS (113 devices, 27 ports) in the same run, reads and writes without error at every corner on its own (rows column_function and column_bits), and its extracted sa_q and sa_qb differ by 0.66% (row sa_cap_mismatch). Its LU.b and wide-metal spacing are measured by ``make rules`` in CI (0 violations) because the sign-off tool does not judge a measurement that reads no netlist. These two rows and read_energy stay in the open-items list.

The real-number model (``rtl/korvel_model.sv``) gives these figures beside the transistors' in the same run, with its parameters taken from block runs at the same corner:

.. list-table::
   :header-rows: 1

   * - corner
     - access, model
     - access, transistors
     - read energy, model
     - read energy, transistors
     - standby, model
     - standby, transistors
   * - tt
     - 2.668 ns
     - 2.545 ns
     - 2.36 pJ
     - 2.23 pJ
     - 0.048 uA
     - 0.030 uA
   * - slow
     - 4.406 ns
     - 4.211 ns
     - 1.94 pJ
     - 1.81 pJ
     - 0.0188 uA
     - 0.0023 uA
   * - fast
     - 1.818 ns
     - 1.816 ns
     - 2.92 pJ
     - 2.80 pJ
     - 1.013 uA
     - 0.983 uA
   * - sf
     - 3.422 ns
     - 3.267 ns
     - 1.90 pJ
     - 1.79 pJ
     - 0.030 uA
     - 0.013 uA
   * - fs
     - 3.295 ns
     - 3.281 ns
     - 1.94 pJ
     - 1.84 pJ
     - 0.197 uA
     - 0.183 uA

The model's access time is taken at each corner's own temperature, so at slow it is the 0 C figure and not the 70 C worst of the access row. The model puts a write at 1.84 pJ at tt, a figure that no transistor bench measures.

Area
----

The drawn column (16 bit cells, precharge and equalizer, write driver and sense amplifier) is 4.98 by 43.57 um, 216.95 um2 (LVS of the CI run of commit 0d0c248). The macro is not drawn as a whole. Its area is estimated at about 8,900 um2 (0.009 mm2) from these parts:

.. list-table::
   :header-rows: 1

   * - part
     - basis
     - estimate
   * - 16 data columns and the replica column
     - 17 drawn columns
     - 3,690 um2
   * - 17 wordline drivers, 2 predecoders, timing control and 16 output latches
     - 795 devices at 4 um2 each, twice the drawn column's 1.94 um2 a device, for the looser logic layout
     - 3,180 um2
   * - sequencer
     - 1,399 um2 of sg13g2 cells after synthesis, placed at 70% density
     - 2,000 um2
   * - total
     -
     - about 8,900 um2

Standby current against temperature
-----------------------------------

.. image:: standby_temperature.png

The idle macro holds a checkerboard with the clock stopped low (``standby`` bench, extracted column in the schematic array). The table comes from the commands of ``make curves`` run on the circuit of commit 0d0c248. The plot is still the one of ``make curves`` on commit 185712c, the circuit before the read-energy revision, because that run of ``make curves`` stopped in its last energy point (below) before drawing; its shape is the same, and the new figures are 5 to 10% lower. Leakage doubles about every 23 C at both corners.

.. list-table::
   :header-rows: 1

   * - temperature
     - tt, 1.2 V
     - fast, 1.32 V
   * - 0 C
     - 0.016 uA
     - 0.121 uA
   * - 10 C
     - 0.020 uA
     - 0.154 uA
   * - 20 C
     - 0.025 uA
     - 0.202 uA
   * - 30 C
     - 0.033 uA
     - 0.270 uA
   * - 40 C
     - 0.046 uA
     - 0.368 uA
   * - 50 C
     - 0.065 uA
     - 0.508 uA
   * - 60 C
     - 0.093 uA
     - 0.706 uA
   * - 70 C
     - 0.135 uA
     - 0.983 uA

Access time and read energy against supply
------------------------------------------

.. image:: read_supply.png

Access time is the worse of 0 and 70 C from clk to the last dout (``read`` bench), and read energy is one read with every dout toggling at 27 C (``energy`` bench), both at tt with the extracted column in the schematic array. The table comes from the commands of ``make curves`` run on the circuit of commit 0d0c248. At 1.32 V the energy bench stopped on a time step in the bench's clock buffer (failure note "Energy bench stops at 1.32 V"), so that point has no figure and the plot was not redrawn; it is still the one of ``make curves`` on commit 185712c, the circuit before the read-energy revision, whose read energy was 2.16 to 3.23 pJ. The read energy follows the square of the supply, since nearly all of it is switched capacitance (1556 to 1560 fF at every point measured).

.. list-table::
   :header-rows: 1

   * - supply
     - access
     - read energy
   * - 1.08 V
     - 3.29 ns
     - 1.82 pJ
   * - 1.14 V
     - 2.94 ns
     - 2.02 pJ
   * - 1.20 V
     - 2.66 ns
     - 2.24 pJ
   * - 1.26 V
     - 2.42 ns
     - 2.47 pJ
   * - 1.32 V
     - 2.23 ns
     - not measured (the run stopped)

Layout
------

.. image:: column_layout.png

The drawn column (commit d118e4a). The sense amplifier's input pair runs down the column as dummy, A A, B B, B B, A A, dummy on one diffusion, below the write driver.

Rows that do not apply
----------------------

The specification's stability and start-up rows do not apply to this macro. It holds no feedback amplifier whose loop could ring (the sense amplifier is a latch that regenerates on purpose, judged by its loop gain and steering rows), and no self-biased block such as a reference or a bias generator that could start in a wrong state. The state that the macro must reach at power-up (precharge on, every wordline and sae low, dout at 0) is judged by the power-up rows.
