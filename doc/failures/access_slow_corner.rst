Access time over 5 ns at the slow corner
========================================

The first build's read bench at the slow corner (``signoff sim``, schematic) gave 5.02 ns at 0 C and 5.18 ns at 70 C from clk to the last dout, against the access row's 5 ns. The selected wordline was up 1.6 ns after clk, ``sae`` 0.7 ns after the wordline, the amplifier's falling output crossed the restoring stage 1.7 ns after ``sae`` and the last dout followed 0.9 ns later. The bitlines had already split by about 1 V at ``sae``, so the amplifier's outputs were slewed by I_SS into the load's gate capacitance.

The wl_en margin stage was removed (act already trails the address by the sequencer's XOR and two gates), ``sae`` was taken from the replica detector instead of ``done``, the load became 10/0.15 um with a 0.15/1.0 um tail, and ``dout`` is driven from ``state_n`` through one inverter. With the extracted column the read at slow takes 4.28 ns at 0 C and 4.41 ns at 70 C (CI run of commit dd00b24), and the row is met.
