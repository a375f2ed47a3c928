Series gates of unequal width in the column script
==================================================

The ``strip`` procedure of ``layout/column.tcl`` drew the bare diffusion between two series gates 0.25 um long, at each gate's own width from both sides. Every series pair in the column had equal widths until the tail switch came in. A trial with the switch at 0.2/0.15 um under the 0.15 um tail failed Gat.d, because the switch's wider diffusion reached the tail gate's poly end. Stopping the wider diffusion 0.07 um short of the narrower gate then failed Act.c, which asks 0.23 um of diffusion beyond a gate.

Series gates of unequal width now stand 0.3 um apart, and the wider diffusion stops 0.07 um short of the narrower gate. Equal widths keep the 0.25 um gap, and the GDS with the drawn sizes did not change. Trials with a 0.2 um switch, a 0.2/1.1 um tail and loads of 5 and 7 um pass DRC.
