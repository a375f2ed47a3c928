tail_en via island beside sa_q
==============================

The first drawing of the tail switch took ``tail_en`` from its gate contact up to Metal5 through pads of 0.29 by 0.5 um, run along the column to meet the 0.144 um2 minimum area of Metal2 to Metal4. Centred on the contact, they came within 0.18 um of the ``sae`` contact's pads and failed M2.b and M3.b. Run down the column from the contact, they passed DRC, but the Metal2 pad faced the ``sa_q`` line over its whole 0.5 um at 0.46 um, and the extraction gave 0.080 fF from ``tail_en`` to ``sa_q`` against 0.026 fF to ``sa_qb``. Removing parts of the island in copies of the script showed that the Metal2 pad alone carried 0.046 fF of it.

The pads now run across the column towards the vss line, 0.2 um along it, as the ``sae`` contact's pad already did. This gives 0.049 and 0.026 fF (``signoff extract``, commit 66e38d6), close to the 0.186 and 0.152 fF that ``sae`` puts on the two outputs. The Metal5 bar reaches as far past ``sa_qb`` as past ``sa_q``, which adds 0.010 fF to ``sa_qb``. The island cannot move further from ``sa_q``, because its Metal1 pad must stay 0.18 um from the switch's source metal and its poly 0.18 um from the tail gate.

The asymmetric coupling had also hidden part of the outputs' own imbalance. With the pads turned, ``sa_cap_mismatch`` rose from 0.29% to 0.66%, still under the 0.75% of the layout before the switch.
