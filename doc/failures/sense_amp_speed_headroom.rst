Sense amplifier speed against headroom
======================================

The revised plan gives the amplifier 0.8 ns from ``sae`` to the restoring stage at slow and 70 C. The first build took 1.7 ns there, and the load and tail chosen now take 1.94 ns in the whole macro with the extracted column (CI run of commit dd00b24). The input is not the limit: the split at ``sae`` is near 1 V at every corner. The falling output is slewed by I_SS (about 10 uA at slow and 70 C) into about 20 fF, most of it the opposite load device's gate, and the restoring stage trips only once that output is about \|VTP\| below vdd.

Both ways to speed it up cost the headroom row. Sweeps of the ``sa`` bench (schematic, the corner's own supply and both temperature ends) gave, with the pair at 4.6/0.13 um:

- load 7/0.3 um, tail 0.15/1.3 um (the first build): headroom -0.6 mV and loop gain 1.18 at fs and 0 C, 2.66 ns from ``sae`` to dout at slow and 70 C;
- load 10/0.15 um, tail 0.15/1.0 um (chosen): headroom 4.5 mV and loop gain 1.96 at fs and 0 C, steering 99.03% at sf and 70 C, 2.29 ns;
- load 7/0.13 um, tail 0.15/0.9 um: headroom -18.5 mV and loop gain 1.24 at fs and 0 C, 1.88 ns;
- load 5/0.13 um, tail 0.15/0.9 um: headroom -35 mV and loop gain 0.81 at fs and 0 C, 1.73 ns.

A shorter load has less gate capacitance for the same W/L, but the kit's PMOS shows a reverse short-channel effect, so its threshold rises at 0.13 um and the headroom falls. More tail current adds n Ut ln 2 to \|VGS,P\| for each doubling. A wider restoring stage (1.5, 2 and 3 um inputs) changed the stage by less than 0.03 ns in the one-column read bench.

The chosen sizes keep every sense-amplifier row at every corner and both temperature ends and meet the access row with the extracted column (4.41 ns at slow and 70 C in the same CI run). The stage budget stays missed and is recorded in the design review. A second tail switched by a delayed ``sae`` would slew the outputs without touching the balance point, but needs a new line through the drawn column and was not tried.
