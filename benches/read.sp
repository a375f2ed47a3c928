* korvel read: the far row and its neighbour read in turn from cells loaded with .ic, every dout toggling
.include ../spice/korvel.spice

* supplies
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* two edges release the reset, then reads of row 15 at 50 ns and row 14 at 100 ns; inputs change 15 ns before an edge
vclk clk_src 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0)
vrst rst_n_src 0 pwl(0 0 10n 0 10.1n {vdd})
ven en_src 0 pwl(0 0 35n 0 35.1n {vdd})
vwe we_src 0 0
vaddr0 addr0_src 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vaddr1 addr1_src 0 pwl(0 0 35n 0 35.1n {vdd})
vaddr2 addr2_src 0 pwl(0 0 35n 0 35.1n {vdd})
vaddr3 addr3_src 0 pwl(0 0 35n 0 35.1n {vdd})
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
+ vdd vdd vdd vdd vdd vdd vdd 0 korvel

* checkerboard: row 15 holds the inverse of row 14, so the second read toggles every dout
.include checkerboard.spice

.control
save v(vdd) i(vsupply) v(clk) v(xmacro.xarray.sae) v(xmacro.xarray.rwl) v(xmacro.xarray.wl14) v(xmacro.xarray.wl15) v(xmacro.xarray.xcolumn0.bl) v(xmacro.xarray.xcolumn0.blb) v(xmacro.xarray.xcolumn15.bl) v(xmacro.xarray.xcolumn15.blb) v(xmacro.xarray.xlatch0.set) v(xmacro.xarray.xlatch0.clear) v(xmacro.xarray.xlatch1.set) v(xmacro.xarray.xlatch1.clear) v(xmacro.xarray.xlatch2.set) v(xmacro.xarray.xlatch2.clear) v(xmacro.xarray.xlatch3.set) v(xmacro.xarray.xlatch3.clear) v(xmacro.xarray.xlatch4.set) v(xmacro.xarray.xlatch4.clear) v(xmacro.xarray.xlatch5.set) v(xmacro.xarray.xlatch5.clear) v(xmacro.xarray.xlatch6.set) v(xmacro.xarray.xlatch6.clear) v(xmacro.xarray.xlatch7.set) v(xmacro.xarray.xlatch7.clear) v(xmacro.xarray.xlatch8.set) v(xmacro.xarray.xlatch8.clear) v(xmacro.xarray.xlatch9.set) v(xmacro.xarray.xlatch9.clear) v(xmacro.xarray.xlatch10.set) v(xmacro.xarray.xlatch10.clear) v(xmacro.xarray.xlatch11.set) v(xmacro.xarray.xlatch11.clear) v(xmacro.xarray.xlatch12.set) v(xmacro.xarray.xlatch12.clear) v(xmacro.xarray.xlatch13.set) v(xmacro.xarray.xlatch13.clear) v(xmacro.xarray.xlatch14.set) v(xmacro.xarray.xlatch14.clear) v(xmacro.xarray.xlatch15.set) v(xmacro.xarray.xlatch15.clear) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.5n 150n

* the second read, a whole cycle from its clock edge
meas tran read_charge integ i(vsupply) from=100n to=150n
let read_energy_pj = -1e12 * v(vdd)[0] * read_charge
print read_energy_pj
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk) v(xmacro.xarray.sae) v(xmacro.xarray.rwl) v(xmacro.xarray.wl14) v(xmacro.xarray.wl15) v(xmacro.xarray.xcolumn0.bl) v(xmacro.xarray.xcolumn0.blb) v(xmacro.xarray.xcolumn15.bl) v(xmacro.xarray.xcolumn15.blb) v(xmacro.xarray.xlatch0.set) v(xmacro.xarray.xlatch0.clear) v(xmacro.xarray.xlatch1.set) v(xmacro.xarray.xlatch1.clear) v(xmacro.xarray.xlatch2.set) v(xmacro.xarray.xlatch2.clear) v(xmacro.xarray.xlatch3.set) v(xmacro.xarray.xlatch3.clear) v(xmacro.xarray.xlatch4.set) v(xmacro.xarray.xlatch4.clear) v(xmacro.xarray.xlatch5.set) v(xmacro.xarray.xlatch5.clear) v(xmacro.xarray.xlatch6.set) v(xmacro.xarray.xlatch6.clear) v(xmacro.xarray.xlatch7.set) v(xmacro.xarray.xlatch7.clear) v(xmacro.xarray.xlatch8.set) v(xmacro.xarray.xlatch8.clear) v(xmacro.xarray.xlatch9.set) v(xmacro.xarray.xlatch9.clear) v(xmacro.xarray.xlatch10.set) v(xmacro.xarray.xlatch10.clear) v(xmacro.xarray.xlatch11.set) v(xmacro.xarray.xlatch11.clear) v(xmacro.xarray.xlatch12.set) v(xmacro.xarray.xlatch12.clear) v(xmacro.xarray.xlatch13.set) v(xmacro.xarray.xlatch13.clear) v(xmacro.xarray.xlatch14.set) v(xmacro.xarray.xlatch14.clear) v(xmacro.xarray.xlatch15.set) v(xmacro.xarray.xlatch15.clear) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
