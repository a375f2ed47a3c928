Time step failures at clock edges in the march
==============================================

Symptom
-------
With reltol=1e-4, gear integration and KLU (the setting of every bench), the march stopped with 'Timestep too small' (time step 2.5e-21 s): at 2.4 us at the typical corner, 2.45 us at fast and 1.30 us at sf, each a rising edge of the bench's clock, and at 1.304 us at fs. The node named was the input buffer of the clock, the first node of the solution. The slow corner ran through. These were ``signoff sim`` runs of the march on the schematic, with the clock from a periodic pulse source.

What was tried
--------------
- Trapezoidal integration in place of gear, and a 1 TOhm shunt on every node: both stopped at the same instant at the typical corner.
- The data pattern from XOR gates and from pulse sources: both stopped at the same edge.
- A deck that started from the saved state 1 ns before the failing sf edge (``.ic`` of every node) ran through the edge.
- ``.option gmin=1e-11 rshunt=1e10``: the march then ran through at fast, sf, fs and slow (bit_errors 0, bits_read 512, write_overlap_ps 0 at each), but still stopped at 2.4 us at the typical corner.
- On top of that, ``minbreak=1p``, or a run saving every node from 2.38 us: both stopped at 2.4 us as before. The saved state at 2.4 us had the clock source at 0 V and no node out of range beyond floating inner nodes of flip-flops and of the replica amplifier's tail, 0.1 to 0.18 V outside the rails.
- The same deck with the clock written as a list of its edges (a PWL source with the same times and 100 ps edges) ran through 2.4 us.

Cause
-----
Every failure but the one at fs (3.6 ns after an edge) sat on a breakpoint of the periodic pulse source, the step that failed was the first one after it, and the Newton solve failed at every step size down to 2.5e-21 s. The saved state there was sane, a restart ran through, and the same clock written as explicit edges ran through. The failure therefore lies in how the pulse source's repeated edges meet the time step control, not in the circuit. The source code of ngspice 45 was not read, so the exact mechanism is not known.

Fix
---
The march's clock is a PWL source listing every edge. The convergence aid stays as well, since it carried sf and fs through: a 10 GOhm shunt from every node to ground and a minimum conductance of 1e-11 S across every junction each add at most 0.1 nA to a node at 1.32 V, against microamperes of cell and driver current, and no figure of the march is a current. The standby and energy benches, which measure currents, keep the default conductances. The march at every corner with both fixes is the CI run recorded in the README.

A later attempt to run the march at the default tolerance is recorded in the failure note "Time step failures at the default tolerance in the march"; the march still runs at reltol=1e-4 with this aid.
