Common-mode rejection measured on read history
==============================================

The first build's transient common-mode rejection, 17 dB, compared a read with a second read 7.5 ns later whose inputs were stepped down by 50 mV. With ``sae`` low for only 2.4 ns between them, the common source started the second read at 0.89 V instead of 1.11 V. Repeating the same 12 mV read with no common-mode step at all gave 8.94 mV and then 14.77 mV at the sense time, so the figure measured the history of the previous read, not the common mode. The ``sa`` bench now compares two reads that each follow a reset, and prints the hand and small-signal figures beside it with the same gm mismatch.
