ngspice control loops in the bit cell testbenches
=================================================

Three faults of the first write testbench came from the ngspice control language, not from the circuit. A `.param` such as vdd is not a vector inside `.control`, so `$&vdd` failed and the sweep stopped with a syntax error; the decks now copy it with `.csparam supply={vdd}`. A bare `<` or `>` in a `let` or `if` line is taken as a file redirection, which emptied the comparison and left the bisection with no result; the decks use `lt` and `gt`. A vector first assigned after an analysis belongs to that analysis's plot and is gone after the next `reset` and `tran`, so a leakage figure computed in the first pass of the loop was lost; every vector that must outlive the loop is now created before the first analysis.

The march bench met the same redirection fault later. Its first full run at the slow corner (``signoff sim`` of the march bench at slow) completed the transient and then gave no figure, because its checks still used ``>``, ``<``, ``!=`` and ``>=``, and because ``linearize`` makes a new plot in which the supply value and the overlap figure, computed in the transient's plot, no longer exist. The checks now use ``gt``, ``lt``, ``ne``, ``ge`` and ``eq``, the two scalars are carried over ``linearize`` in control variables, and the loop's half-of-the-march flag is no longer called ``phase``, which is also a built-in function of the control language. The corrected control block was run on a small deck of ideal sources shaped like the march's signals (not committed): all dout at 0 gave 256 errors of 512 bits read, the written pattern with one bit inverted gave 1 error, and a replica wordline overlapping pch_n by about 5 ns gave 5135 ps.
