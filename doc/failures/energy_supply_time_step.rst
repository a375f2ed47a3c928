Energy bench stops at 1.32 V
============================

The datasheet's sweep of read energy against supply (the commands of ``make curves``, energy bench at tt, extracted column, circuit of commit 0d0c248) ran at 1.08, 1.14, 1.2 and 1.26 V, and at 1.32 V ngspice stopped with "Timestep too small" at 251.9 ns, in the last of the four reads, on a node of the kit buffer that drives the clock (``xbuf_clk.net1``). The same deck at 1.2 V is the read_energy row's run and ends normally.

The march and the power-up bench stopped the same way until they got a convergence aid (a 10 GOhm shunt on every node and a gmin of 1e-11 S, failure note "Time step failures at clock edges in the march"). The energy bench has none, because a shunt on every node adds current to the supplies whose charge it integrates. A fix, such as a smaller maximum step at the clock edges, changes a judged bench and was left for the next revision, since it needs a CI run of its own. Until then the datasheet's 1.32 V read energy stays unmeasured and its supply plot is the one of the previous circuit.
