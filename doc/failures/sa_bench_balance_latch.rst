Balance point with the tail under the latch's control
=====================================================

Once the tail switch was driven from the output latch, the ``sa`` bench's operating point with ``sae`` high and both inputs at vdd gave I_SS of 6.7 uA at slow and 0 C instead of about 12 uA, and tail_en at 0.77 V. At balance both amplifier outputs sit one \|VGS,P\| below vdd, so both inputs of the restoring stage conduct and ``set`` and ``clear`` settle together near 0.5 V. The latch's state nodes then settle anywhere, and the ready gate half pulls tail_en down. The headroom, loop gain and steering split would have been taken with the tail partly off.

The balance point, the small-signal runs and the steering split now come from a second copy of the amplifier in the bench, with ``sae`` and tail_en at vdd and its gates on the bitline sources, so it neither loads the bitlines of the amplifier under test nor kicks back onto them. Every transient still runs the amplifier with its own latch.
