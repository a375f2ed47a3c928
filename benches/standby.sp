* korvel standby: idle macro holding a checkerboard, clock stopped low, en low, reset released
.include ../spice/korvel.spice

* block supplies, each fed apart to give its share
vsequencer vdd_sequencer 0 {vdd}
vrow vdd_row 0 {vdd}
vtiming vdd_timing 0 {vdd}
vcell vdd_cell 0 {vdd}
vpch vdd_pch 0 {vdd}
vsa vdd_sa 0 {vdd}
vlatch vdd_latch 0 {vdd}
vbench vbench 0 {vdd}

* three clock edges release the reset synchroniser, then the clock stops low
vclk clk_src 0 pwl(0 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0
+ 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0)
vrst rst_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_src 0 0
vwe we_src 0 0
vaddr0 addr0_src 0 0
vaddr1 addr1_src 0 0
vaddr2 addr2_src 0 0
vaddr3 addr3_src 0 0
vdata data 0 0
xdata0 din0_src data vbench 0 sg13g2_buf_1
xdata1 din1_src data vbench 0 sg13g2_buf_1
xdata2 din2_src data vbench 0 sg13g2_buf_1
xdata3 din3_src data vbench 0 sg13g2_buf_1
xdata4 din4_src data vbench 0 sg13g2_buf_1
xdata5 din5_src data vbench 0 sg13g2_buf_1
xdata6 din6_src data vbench 0 sg13g2_buf_1
xdata7 din7_src data vbench 0 sg13g2_buf_1
xdata8 din8_src data vbench 0 sg13g2_buf_1
xdata9 din9_src data vbench 0 sg13g2_buf_1
xdata10 din10_src data vbench 0 sg13g2_buf_1
xdata11 din11_src data vbench 0 sg13g2_buf_1
xdata12 din12_src data vbench 0 sg13g2_buf_1
xdata13 din13_src data vbench 0 sg13g2_buf_1
xdata14 din14_src data vbench 0 sg13g2_buf_1
xdata15 din15_src data vbench 0 sg13g2_buf_1

.include harness.spice

xmacro clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 
+ vdd_sequencer vdd_row vdd_timing vdd_cell vdd_pch vdd_sa vdd_latch 0 korvel

.include checkerboard.spice

.tran 2n 700n
.meas tran sequencer_avg avg i(vsequencer) from=400n to=700n
.meas tran sequencer_ua param='-sequencer_avg*1e6'
.meas tran row_avg avg i(vrow) from=400n to=700n
.meas tran row_ua param='-row_avg*1e6'
.meas tran timing_avg avg i(vtiming) from=400n to=700n
.meas tran timing_ua param='-timing_avg*1e6'
.meas tran cell_avg avg i(vcell) from=400n to=700n
.meas tran cell_ua param='-cell_avg*1e6'
.meas tran pch_avg avg i(vpch) from=400n to=700n
.meas tran pch_ua param='-pch_avg*1e6'
.meas tran sa_avg avg i(vsa) from=400n to=700n
.meas tran sa_ua param='-sa_avg*1e6'
.meas tran latch_avg avg i(vlatch) from=400n to=700n
.meas tran latch_ua param='-latch_avg*1e6'
.meas tran idd_ua param='sequencer_ua + row_ua + timing_ua + cell_ua + pch_ua + sa_ua + latch_ua'
.end
