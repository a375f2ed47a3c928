Time step failure in the power-up ramp
======================================

The CI run of commit dd00b24 stopped the power-up bench at the fast corner with 'Timestep too small' at 39.7 ns of the 100 ns supply ramp, naming the clock buffer's output ``clk``; the same bench at the slow corner ran through. This was the first run of the power-up bench with the drawn column extracted in all 16 places and the block supplies of ``korvel`` joined in the deck. The deck had no convergence aid. The march's aid (a 10 GOhm shunt on every node and a gmin of 1e-11 S, failure note "Time step failures at clock edges in the march") was added to the power-up deck, whose figures are all voltages, and the bench then ran through at fast and slow with every row met (``signoff sim`` of the power-up bench at both corners).

The CI run of commit 185712c stopped the same bench at the slow corner with 'Timestep too small' at 77.6 ns, again naming ``clk``. That commit had redrawn the predecoder, wordline driver and timing control (the same devices, written out in another order). The step of 2 ns that the deck gave ``.tran`` also set the largest time step, and the ramp stopped after a long step. With a step of 0.5 ns the bench ran through at slow and fast (``signoff sim`` of the power-up bench) with every row met, in 64 s at slow; a largest step of 0.2 ns and 5 fF of wire on ``clk`` also ran through, and a stronger shunt (1 GOhm) or no aid at all did not.
