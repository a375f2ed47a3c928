Time step failures at the default tolerance in the march
========================================================

Symptom
-------
At reltol=1e-4 the march costs 53 to 62 CPU minutes a corner. At ngspice's default relative tolerance (1e-3), with gear integration, KLU and the convergence aid of the deck (gmin=1e-11, rshunt=1e10), it stopped with 'Timestep too small' at every corner that was run. A first run at tt, with data and address from periodic pulse sources, stopped at 3.0 us at an inner node of the capture flip-flop ``xcapture0``, and with trapezoidal integration at 1.5 us in the clock buffer. In the runs below every stop lay 2.6 to 4.9 ns after a rising clock edge during a read (at tt 2.6 ns, at sf 3.6 to 3.8 ns, at slow 4.7 to 4.9 ns). The node named was an input buffer of the bench, ``xbuf_clk.net1`` (the first node of the solution that no source drives) and ``xbuf_en.net1`` once.

What was tried
--------------
Every run was ``signoff sim`` of the march on the schematic, one thread, with the clock, data, address and write enable written as PWL edge lists (100 ps edges) in place of periodic pulse sources. CPU time is the user time of the whole ``signoff sim`` command.

==  ======  ========================================================  =======================  ========
#   corner  settings beyond reltol=1e-3, gear, KLU, itl4=100, aid      result                   CPU (s)
==  ======  ========================================================  =======================  ========
1   tt      no step limit (2 ns from the tran line)                   stopped at 2.7526 us     1130
2   sf      as run 1                                                  stopped at 1.3038 us     530
3   sf      as run 1, every node saved from 1.29 us                   stopped at 1.3038 us     551
4   sf      step limit 0.5 ns                                         stopped at 1.4536 us     677
5   sf      step limit 0.25 ns                                        passed                   1785
6   tt      step limit 0.25 ns                                        passed                   1731
7   slow    step limit 0.25 ns                                        stopped at 1.3549 us     710
8   sf      itl4=10, no step limit                                    stopped at 1.3038 us     563
9   slow    itl4=10, no step limit                                    stopped at 2.8047 us     1120
10  slow    step limit 0.25 ns, gmin=1e-10, rshunt=1e9                passed                   1633
==  ======  ========================================================  =======================  ========

The passing runs read 512 bits with no error and no write overlap (17889 time points at sf, 18411 at tt, 17586 at slow). In runs 1 to 7 the tolerance was set in the ``[spice]`` options of the configuration. In runs 8 to 10 it was set by an ``.option`` line in the deck, which ngspice applies over the configuration's line because it comes later in the assembled deck. Run 8 stopped at the same instant as run 2, which shows that the deck's line took effect.

Run 3 showed what happens before the stop at sf. The time step grew from 0.07 ns to 0.6 ns while the sense enable rose, and the last accepted step carried the ``set`` node of the output latch in the odd columns from 0 V to 0.72 V and left ``state`` at 0.15 V and ``state_n`` at 0.55 V, part way through the flip. Every later step failed down to 2.5e-21 s. The saved state had no node far outside the rails beyond the floating inner nodes of flip-flops and stacked gates (up to 0.25 V outside).

Cause
-----
At sf the stop followed a step that crossed the flip of the output latch at the sense-amplifier decision, and the other stops fall at the same point of a read, later at the slower corners. A limit of 0.25 ns on the time step carried the typical and sf corners through, but not the slow corner, where the decision is latest. There a convergence aid ten times stronger carried the march through as well. The iteration limit played no part at sf (runs 2 and 8 stopped at the same instant). Why no step size succeeds once a run has stopped was not found out.

Second round on the present circuit
-----------------------------------

The deck of run 10 (reltol=1e-3 set in the deck, step limit 0.25 ns, gmin=1e-10, rshunt=1e9, every source an edge list) was then run on the present circuit (drawn column extracted, commit 2e525de and the working tree after it) at all five corners, one ``signoff sim`` each. It stopped with 'Timestep too small' at tt (1.15 us, node ``clk``), slow (1.40 us), fast (1.30 us) and fs (1.00 us), each naming ``xbuf_clk.net1`` but tt, after 7 to 17 CPU-minutes. The sf run was stopped unfinished after 17 CPU-minutes once the other four had failed.

Fix
---
None that holds at every corner. The march stays at reltol=1e-4 with the aid of the failure note "Time step failures at clock edges in the march" and the clock as an edge list, which ran through at every corner on the present circuit in 43 to 47 CPU-minutes (CI run of commit dd00b24, extracted column). The march's target of 30 CPU-minutes a corner is not met, and the CI run's CPU time is recorded in the design review.
