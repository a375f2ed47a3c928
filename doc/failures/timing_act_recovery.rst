Act register that never set in the timing testbench
===================================================

The first timing testbench built act from a kit flip-flop (sg13g2_dfrbp_1) with its data input high and its asynchronous reset driven by the clock and the macro reset through sg13g2_and2_1, so that act is set at the rising edge and cleared while the clock is low. The reset was released by a clock tap two sg13g2_buf_2 stages ahead of the flip-flop's own clock, and through the AND gate that release reached the flip-flop at about the same time as its clock edge. At the typical corner act stayed low in every cycle, so no wordline, sae or precharge release ever followed. A standalone run at the slow corner, with the reset taken straight from the tap and no AND gate, did capture with the same two-buffer lead, so the delay of the AND gate alone pushed the release past the recovery limit. The clock to every register is now taken four buffer stages after the tap that releases the reset, and act rises at every corner. Whatever sequencer clears act from the clock must release the reset of that register well ahead of the rising edge in the same way.
