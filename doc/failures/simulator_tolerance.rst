Time step failures with the default tolerance
=============================================

To save CPU time the whole-macro benches were tried with ngspice's default relative tolerance (1e-3) and gear integration. The march at the typical corner then stopped at 1.55 us with 'Timestep too small' on a bench data gate, and the energy bench stopped the same way at 504 ns. Both ran through with reltol=1e-4, which is the setting of every bench now. The CPU time was recovered instead with the KLU sparse solver, which gave the same crossing times as the default solver to within 1 ps on the read bench and cut its analysis time from 250 s to 99 s.
