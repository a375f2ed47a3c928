Replica wordline detector above a tenth of vdd
==============================================

Precharge may restart only when the far end of the replica wordline is below about 10% of vdd. A static inverter of sg13_lv devices cannot trip that low, because the NMOS threshold is near 0.4 V and each decade of PMOS weakness moves the trip point down by only about 70 mV. DC sweeps of skewed inverters (NMOS 0.3 to 2 um at 0.13 um, PMOS 0.15 um at 2 to 8 um) tripped between 0.38 and 0.47 V at ss, 1.08 V, 0 C and between 0.25 and 0.38 V at ff, 1.32 V, 70 C. A Schmitt trigger with a weak PMOS stack and a strong NMOS stack trips lower on a falling input (0.29 V at ss, 0.24 V at ff) and was used instead. Its weak pull-up also makes the detector output rise slowly, which holds precharge off while the row keeps falling. The timing testbench therefore does not rely on the trip point alone. It prints the overlap of pch_n below vdd/2 with any wordline above 10% of vdd, which must be zero, and the time from the written row falling through 10% of vdd to pch_n falling, which must stay positive.
