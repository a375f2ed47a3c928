Time step failure in the power-up ramp
======================================

The CI run of commit dd00b24 stopped the power-up bench at the fast corner with 'Timestep too small' at 39.7 ns of the 100 ns supply ramp, naming the clock buffer's output ``clk``; the same bench at the slow corner ran through. This was the first run of the power-up bench with the drawn column extracted in all 16 places and the block supplies of ``korvel`` joined in the deck. The deck had no convergence aid. The march's aid (a 10 GOhm shunt on every node and a gmin of 1e-11 S, failure note "Time step failures at clock edges in the march") was added to the power-up deck, whose figures are all voltages, and the bench then ran through at fast and slow with every row met (``signoff sim`` of the power-up bench at both corners).
