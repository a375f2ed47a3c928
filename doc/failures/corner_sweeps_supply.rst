Corner sweeps at the typical supply
===================================

The first sweeps of the sense amplifier's sizes ran copies of the ``sa`` and one-column read decks that signoff had written for the typical corner, with the corner's model section, temperature and supply put in front. signoff writes the supply as a parameter once more after the control block, so the last ``.param vdd=1.2`` won and every corner ran at 1.2 V. The slow, sf and fs points of those sweeps were wrong. The copies now drop the trailing parameter, the sweeps were rerun, and the load chosen from the first sweeps was checked again at each corner's own supply, where it still meets every sense-amplifier row. Every figure recorded in the failure notes comes from the corner's own supply or from ``signoff sim``.
