Bit cell leakage at the budget with a long access device
========================================================

The first bit cell used a 0.3/0.18 um access device, lengthened to bring its gate area near 0.06 um2, with 0.5/0.13 um pull-downs and 0.15/0.4 um pull-ups. The write testbench measured 1.48 nA for the cell and its two bitlines in standby at the fast corner (ff, 1.32 V, 70 C), against about 1.5 nA a cell in the standby budget, and the 30-sample read SNM was 131 mV at worst. A longer channel made the leakage worse, not better. The kit's sg13_lv_nmos shows a strong reverse short-channel effect, so its off-current at ff and 70 C rises with length (1.1 nA/um at 0.13 um, 3.1 nA/um at 0.2 um and 7.7 nA/um at 0.5 um, drain at 1.32 V), while the PMOS off-current falls with length as usual. Every NMOS of the cell was moved to 0.13 um: the access device to 0.3/0.13 um and the pull-down to 0.64/0.13 um, which keeps the W/L ratio of pull-down to access above 2. The pull-up stays at 0.15/0.4 um. The cell now leaks 1.22 nA at the fast corner and the worst read SNM of 30 samples rose to 148 mV there. The access device's gate area of 0.039 um2 is below the 0.06 um2 aimed at, and the mismatch run of the read SNM row covers that.
