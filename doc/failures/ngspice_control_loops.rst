ngspice control loops in the bit cell testbenches
=================================================

Three faults of the first write testbench came from the ngspice control language, not from the circuit. A `.param` such as vdd is not a vector inside `.control`, so `$&vdd` failed and the sweep stopped with a syntax error; the decks now copy it with `.csparam supply={vdd}`. A bare `<` or `>` in a `let` or `if` line is taken as a file redirection, which emptied the comparison and left the bisection with no result; the decks use `lt` and `gt`. A vector first assigned after an analysis belongs to that analysis's plot and is gone after the next `reset` and `tran`, so a leakage figure computed in the first pass of the loop was lost; every vector that must outlive the loop is now created before the first analysis.
