Sense amplifier without regeneration at small splits
=====================================================

The first sizing of the sense amplifier (pair 2/0.3 um, load 4/0.3 um) passed the steering check but did not latch when the split was small. With both bitlines at vdd the pair's drains sat only 46 mV above its common source at the typical corner, so the pair was deep in triode. Its output conductance then exceeded the transconductance of the cross-coupled load, the loop gain at balance was 0.83, and the amplifier settled at a finite differential output (0.3 V for a 32 mV input) instead of regenerating. The offset bisection returned 2.5 mV on the nominal, symmetric circuit. The headroom had been evaluated at the common mode of the steering test (VDD minus half of a split near 260 mV), which hid the fault, since the read of a small split and the offset condition both put the common mode at VDD. The pair was moved to 4/0.15 um, whose higher threshold (reverse short-channel effect) raises VTH,N, and the load was widened to 10/0.3 um, which lowers \|VGS,P\|. The sa testbench now evaluates the headroom with both inputs at VDD and prints the loop gain at balance, which is 4.1 at tt and 1.6 at fs.
