Smaller tail and load at the same current density
=================================================

The first try at a lower amplifier energy halved I_SS (tail 0.15/2 um) and the load width (5/0.15 um) together, which keeps the load's current density and so \|VGS,P\|. In the ``sa`` bench (schematic cells) the headroom at fs and 0 C stayed at 5 mV, but the loop gain there fell from 2.0 to 1.02, and steering fell to 98.7% at sf and 70 C and 98.8% at slow and 70 C, against the project's 1.5 and 99%. The amplifier's share fell by only a third, because the decision took 0.3 ns longer.

The pair was not scaled, since its gate area holds the offset budget. At half the current its VGS,N falls by about n Ut ln 2 while \|VGS,P\| stays, so the drain of each pair device sits closer to its source (32 mV against 50 mV at fs and 0 C) and the pair's output conductance outgrows the load's transconductance. The headroom figure takes VTH,N from the operating point and does not see it. Steering depends on the pair's inversion level alone: the share at 1.5 times the full-steering split approaches the weak-inversion limit of 98.6% as the current falls, and at sf and 70 C it needs about 10 uA.

The pair now has four fingers of 1.15 um, whose narrow-width effect raises VGS,N by about 20 mV at the same current, and I_SS stays at 16.5 uA at tt (10.3 uA at sf and 70 C). The load is 6/0.15 um, narrower than that current density alone allows, which spends the pair's extra threshold on a smaller C_out. The energy comes from the smaller output capacitance and the tail cut at each column's decision.
