Minimum-width access device reads 0.8 of the current, not half
==============================================================

The plan halved the cell's read current by taking the access device to the minimum width, on the assumption that the current scales with an effective width of W + 20 nm (0.17 against 0.32 um). The ``read_current`` bench (access device in series with the 0.64/0.13 um pull-down, bitline, wordline and the high node at vdd) gave 67.4 uA for 0.15/0.13 um against 84.4 uA for 0.3/0.13 um at tt, and 38.4 against 46.8 uA at slow, so the narrow device keeps 0.80 to 0.82 of the current. The kit's NMOS carries more current per um as it gets narrower (548 uA/um at 0.15 um against 390 uA/um at 0.3 um alone at tt).

Half the current needs an access length near 0.33 um at the minimum width. The same bench shows that the off-current of the access device rises with length (0.29 nA at 0.13 um, 0.66 nA at 0.18 um and 2.0 nA at 0.3 um at fast), and one access device of every cell leaks from its precharged bitline in standby, so a 0.3 um device would add about 0.43 uA to the whole macro's standby at fast, the same reverse short-channel effect as in the failure note "Bit cell leakage at the budget with a long access device". The access device was kept at 0.15/0.13 um.
