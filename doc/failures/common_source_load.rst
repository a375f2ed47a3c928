Redrawn pair: a slower decision
===============================

The one-column read with the first version of the redrawn pair (``column_read`` bench, extracted column, ``--samples 0``) took 1.189 ns from ``sae`` to the restoring stage at tt and 2.036 ns at slow and 0 C, against 1.058 ns and 1.805 ns with the first drawn pair. The common source had grown from 3.6 fF (1.48 fF of wire and 2.11 fF of junction) to 9.6 fF, and the tail must pull it down before either output moves. Three causes were found by editing copies of the deck. The pair has seven common rows in place of two. Each output row lay between two common rows whose metal ran its full width, so each output carried 1.2 fF to the common source in place of 0.58 fF. Magic gives the second terminal of the first shorted dummy on a node the whole node's diffusion area and perimeter, here 2.36 um2 and 24.9 um in place of the 0.39 um2 and 2.98 um of the dummy's own outer row, about 2.5 fF that is not in the layout. Setting that terminal by hand to zero cut stage 3 at tt by 0.058 ns, and cutting the coupling to its old value by another 0.034 ns.

The inner rows are now contacted over part of their width, the common rows in their middle and the drain rows at their outer ends under the output lines. This took 0.42 fF off each output's coupling to the common source and left stage 3 at 1.155 ns at tt and 1.977 ns at slow. The dummies cannot move off the common node. A dummy whose diffusions are on two nets, or whose gate is on vss, is not dropped by LVS, and one from the common node to vss leaks in parallel with the tail. Magic's extra area therefore stays in the netlist that sign-off simulates (1.80 um2 and 21.3 um at present), and with that terminal set to its own row by hand stage 3 is 1.108 ns at tt and 1.896 ns at slow.
