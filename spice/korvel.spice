* the macro: sequencer gates and the array
.include array.spice
.include ../build/sequencer/sequencer.spice

* block supplies apart; the energy and standby benches feed each on its own
.subckt korvel clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_sequencer vdd_row vdd_timing vdd_cell vdd_pch vdd_sa vdd_latch vss
xsequencer clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 act rst we_q a_q0 a_q1 a_q2 a_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd_sequencer vss sequencer
xarray a_q0 a_q1 a_q2 a_q3 act we_q rst din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_row vdd_timing vdd_cell vdd_pch vdd_sa vdd_latch vss array
.ends korvel

