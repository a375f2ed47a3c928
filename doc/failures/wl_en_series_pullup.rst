Replica detector for the row that cost energy and time
======================================================

The first circuit that ended the row from the replica bitline added a second detector (sized as the one for ``sae``) and made the wl_en driver an AOI gate, ``wl_en = not (wl_en_n or (rbl_low_row and we_n))``, with two 5 um PMOS in series for its rising edge. It closed the row 0.13 ns after ``sae`` at tt, but clk to the far wordline grew by 36 ps at slow and 70 C, and the timing control's share of read energy rose from 0.551 to 0.597 pJ at tt (energy bench, schematic). A split of the timing supply by device showed where: the second detector's output 21.5 fJ, the series stack and its internal node 20 fJ more on ``wl_en``, and 7 fJ more on ``wl_en_n``. An earlier form with 4 um devices and ``rbl_low`` shared with the ``sae`` path had delayed the wordline by 47 ps at tt and loaded the ``sae`` detector by about 9 fF.

The gate before the wl_en driver now takes rbl itself: a PMOS gated by rbl beside the one gated by ``running``, and an NMOS gated by rbl in series with it. The wl_en driver is the plain inverter again, the gate acts as the row's own detector, and wl_en still falls two gates after the replica bitline, as ``sae`` rises.
