Bitline swing stays at the full supply after the early row close
================================================================

With the row ended by its own replica detector, the wordline falls 0.13 ns after ``sae`` at tt, but the read bench still shows the data bitline at ground before ``sae``. In the schematic macro with the drawn column's wire added as an estimate (6.57 fF on each bitline), the bitline falls at about 4 V/ns with the 0.15/0.13 um access device and at about 4.5 V/ns with the 0.3/0.13 um one, while the wordline reaches sae 0.37 ns after it rises. A 0.15/0.25 um access device (0.59 of the current) still left a split of 931 mV at ``sae`` and a swing of 1.21 V.

The wordline-to-sae time is the replica bitline's fall and four gates (detector, NAND3, the sae driver into about 90 fF), so the swing is not set by the replica cells or by when the row closes but by the cell current over that fixed delay. A swing of about 0.5 V at tt would need about a third of the present current, which no access device of sg13_lv NMOS gives within the standby budget (failure note "Minimum-width access device reads 0.8 of the current, not half"). The precharge share was left above its 0.20 pJ budget.
