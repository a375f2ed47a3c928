* korvel read: far row written with a word and its inverse beside it, read with every dout toggling
.include ../spice/korvel.spice

* supplies
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus: clock edges from 100 ns, accesses from 200 ns, inputs change 15 ns before each edge
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 24.9n 50n)
vrst rst_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_src 0 pwl(0 0 185n 0 185.1n {vdd})
vwe we_src 0 pwl(0 0 185n 0 185.1n {vdd} 285n {vdd} 285.1n 0)
vaddr0 addr0_src 0 pwl(0 0 185n 0 185.1n {vdd} 235n {vdd} 235.1n 0 285n 0 285.1n {vdd} 335n {vdd} 335.1n 0 435n 0 435.1n {vdd})
vaddr1 addr1_src 0 pwl(0 0 185n 0 185.1n {vdd})
vaddr2 addr2_src 0 pwl(0 0 185n 0 185.1n {vdd})
vaddr3 addr3_src 0 pwl(0 0 185n 0 185.1n {vdd})
vdata_even data_even 0 pwl(0 0 185n 0 185.1n {vdd} 235n {vdd} 235.1n 0)
vdata_odd data_odd 0 pwl(0 0 235n 0 235.1n {vdd} 285n {vdd} 285.1n 0)
xdata0 din0_src data_even vbench 0 sg13g2_buf_1
xdata1 din1_src data_odd vbench 0 sg13g2_buf_1
xdata2 din2_src data_even vbench 0 sg13g2_buf_1
xdata3 din3_src data_odd vbench 0 sg13g2_buf_1
xdata4 din4_src data_even vbench 0 sg13g2_buf_1
xdata5 din5_src data_odd vbench 0 sg13g2_buf_1
xdata6 din6_src data_even vbench 0 sg13g2_buf_1
xdata7 din7_src data_odd vbench 0 sg13g2_buf_1
xdata8 din8_src data_even vbench 0 sg13g2_buf_1
xdata9 din9_src data_odd vbench 0 sg13g2_buf_1
xdata10 din10_src data_even vbench 0 sg13g2_buf_1
xdata11 din11_src data_odd vbench 0 sg13g2_buf_1
xdata12 din12_src data_even vbench 0 sg13g2_buf_1
xdata13 din13_src data_odd vbench 0 sg13g2_buf_1
xdata14 din14_src data_even vbench 0 sg13g2_buf_1
xdata15 din15_src data_odd vbench 0 sg13g2_buf_1

.include harness.spice

xmacro clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 
+ vdd 0 korvel

* cells start from the inverse of what is written first, so a lost write shows
.include checkerboard_inverse.spice

.control
save v(clk) v(xmacro.xarray.sae) v(xmacro.xarray.rwl) v(xmacro.xarray.wl15) v(xmacro.xarray.wl14) v(xmacro.xarray.xcolumn0.bl) v(xmacro.xarray.xcolumn0.blb) v(xmacro.xarray.xcolumn15.bl) v(xmacro.xarray.xcolumn15.blb) v(xmacro.xarray.sa_q0) v(xmacro.xarray.sa_qb0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 2n 500n
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk) v(xmacro.xarray.sae) v(xmacro.xarray.rwl) v(xmacro.xarray.wl15) v(xmacro.xarray.wl14) v(xmacro.xarray.xcolumn0.bl) v(xmacro.xarray.xcolumn0.blb) v(xmacro.xarray.xcolumn15.bl) v(xmacro.xarray.xcolumn15.blb) v(xmacro.xarray.sa_q0) v(xmacro.xarray.sa_qb0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
