Read energy over 2 pJ
=====================

The energy bench at tt (``signoff sim``, schematic) gives 2.88 pJ per 16-bit read against the read_energy row's 2 pJ. A copy of the bench with the array's supply split by block (one run at tt, not committed, since it renames the array's internal supply nets) gave, per read: output latches 0.91 pJ, sense amplifiers 0.53 pJ, timing control 0.50 pJ, precharge 0.43 pJ, sequencer 0.32 pJ, replica column 0.10 pJ, wordline drivers 0.06 pJ, predecoders 0.03 pJ. Against the plan's budget of 1.5 pJ, the output latches take almost four times their share, and the timing control and precharge twice theirs. The precharge share follows from a bitline swing of about 1.1 V where the plan had 300 mV: in the read bench at tt the selected wordline is open for 0.6 ns (``sae`` follows it by 0.46 ns and it closes 0.13 ns after ``sae``), and a 16-cell bitline of about 20 fF discharges about 1 V in that time, half of it within 0.2 ns. Why each output latch takes about 57 fJ has not been analysed yet. The fix is not made yet and the row stays in the pending list.
