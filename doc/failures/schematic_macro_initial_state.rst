Whole-macro benches stopped with the schematic column
=====================================================

``signoff sim ... --schematic`` on the read, energy and march benches stopped at once with ".ic syntax error". The cell states in ``benches/checkerboard.spice`` name the nets of the extracted column, which is flat (``xcolumn0.xcell0_q``), and ngspice refuses an initial condition on a net that does not exist, as it does in the schematic column (``xcolumn0.xcell0.q``).

``scripts/cell_states.py --schematic`` types out the same cards with the schematic column's names. The committed cards stay those of the extracted column, which CI simulates, so the cards are typed out again for schematic runs and typed back afterwards. Note also that the schematic column carries no wire loads, because the drawn column's extraction carries them, so a schematic run reads the bitlines, wordlines and ``sae`` light.
