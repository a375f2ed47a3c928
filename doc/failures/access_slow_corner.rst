Access time over 5 ns at the slow corner
========================================

The read bench at the slow corner (``signoff sim`` of the read bench at slow, schematic) gives 5.02 ns at 0 C and 5.18 ns at 70 C from clk to the last dout bit, against the access row's 5 ns. A phase breakdown of the same run (crossings at half supply in the bench's waveform file) puts the selected wordline up 1.6 ns after clk, ``sae`` 0.7 ns after the wordline, the sense amplifier's falling output 1.6 to 1.7 ns after ``sae`` and the last dout 0.9 ns after that. The bitlines have already split by about 1 V when ``sae`` rises, so the input is not the limit: the amplifier's outputs are slewed by I_SS (about 10 uA at slow, from the ``sa`` bench) into the load's gate capacitance, and the ``sa`` bench at slow gives 2.7 ns from ``sae`` to dout. The fix is not made yet. It belongs to the tuning of the sense path (lighter load and restoring inputs within the offset and headroom rows, a faster wordline path), and the row stays in the pending list until then.
