Sense outputs: equal drains, unequal wiring
===========================================

With the redrawn pair both outputs carry the same junction (3.12 fF each, extracted), but the first routing still gave ``sa_q`` 6.96 fF and ``sa_qb`` 7.63 fF, a difference of 9.2% against the row's 2%. The cross-coupled load contacts the gates on ``sa_q`` above the load and those on ``sa_qb`` below it, so the ``sa_qb`` line ran about 5 um further in Metal2, over the load and its well. Both output lines now run the same length, from the pair's upper ``sa_qb`` row to the load's lower gate contact, at equal offsets from the column's axis, and the load, the reset and the amplifier's Metal4 supply were centred on that axis. The load then looks the same from either output after a half turn. This costs about 0.7 fF of wire on ``sa_q``. Contacting both gate groups above the load would save that wire on both outputs, but needs two poly levels there and a new route for the reset's supply.

The totals then matched within 0.06%, but ``sae`` coupled 0.26 fF into ``sa_q`` and 0.17 fF into ``sa_qb``, because the tail's gate contact sat on the ``sa_q`` side with its via island 0.36 um from the ``sa_q`` line and the ``sae`` line crossed the pair over an ``sa_qb`` row and the end of ``bl``. A rising ``sae`` would kick the outputs apart by about 3 mV before the pair had moved them. The tail was moved against the vss line, its contact over the lowest common row with the via island turned away from ``sa_q``, which gives 0.18 and 0.15 fF (the first drawn pair had 0.13 and 0.09 fF) and 0.020 and 0.019 fF from ``sae`` to ``bl`` and ``blb``.
