Sense amplifier slow to decide a full-swing input
==================================================

With the first sizing (tail 0.33/3 um, load 10/0.3 um), a read with bl at vdd and blb near 0.1 V took 2.08 ns from ``sae`` to ``ready`` at tt and 3.1 ns at slow, although the input was far beyond the full-steering split. A transient at tt showed two causes. The rising ``sae`` coupled the channel charge of the 1 um2 tail into the common source, which jumped from 0.88 V to 1.21 V, and the tail then spent about 0.3 ns pulling it back to 0.67 V before the falling output moved. After that, the falling output slowed below about 0.85 V, because the opposite load device turns on and its gate capacitance (3 um2) is added, and because the pair enters triode so that the common source has to fall with it. The restoring stage needed a drop of about 0.45 V to trip, which lies in that slow part. The tail was changed to 0.15/1.3 um (same I_SS, a fifth of the gate area), the load to 7/0.3 um in two fingers with the pair at 4.6/0.13 um to keep the headroom at fs, and the restoring inputs were widened to 3 um so that they trip earlier in the fall.
