Drawn schematics split at wire crossings
========================================

The first drawn sense amplifier netlisted ``sa_q`` and ``sa_qb`` as ``net1`` and ``net2``, and the first drawn output latch did the same to ``state`` and ``state_n``. xschem joins a wire to another only where a wire end lands on it; a wire that passes straight through another wire's middle, or a device pin lying on a wire's middle, makes no join. The horizontal wires were split at every point where an output column meets them, and the two latch nets got labels. Every drawn cell is now compared device by device with the netlist it replaced before it is kept, and the output latch was compared again after ``dout`` was moved to ``state_n``, where removing a labelled wire had left ``state`` unnamed and split in the same way.
