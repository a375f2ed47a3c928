* korvel power-up: supply ramp with rst_n low and the clock stopped, state before the first edge
.include ../spice/korvel.spice

* Convergence aid as in the march: with the extracted column the ramp stopped on 'Timestep too small'
* at 40 ns at the fast corner (failure note "Time step failure in the power-up ramp"). A 10 GOhm shunt
* and a gmin of 1e-11 S add at most 0.1 nA a node, and every figure of this bench is a voltage.
.option gmin=1e-11 rshunt=1e10

* supplies ramp together
vsupply vdd 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})

vclk clk_src 0 0
vrst rst_n_src 0 0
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
+ vdd vdd vdd vdd vdd vdd vdd 0 korvel

* a 2 ns step stopped the ramp at 78 ns at the slow corner once the last three schematics were drawn
.tran 0.5n 300n

* levels at 300 ns, before any clock edge
.meas tran pch_n_v find v(xmacro.xarray.pch_n) at=300n
.meas tran sae_v find v(xmacro.xarray.sae) at=300n
.meas tran rwl_v find v(xmacro.xarray.rwl) at=300n
.meas tran wl0_v find v(xmacro.xarray.wl0) at=300n
.meas tran wl1_v find v(xmacro.xarray.wl1) at=300n
.meas tran wl2_v find v(xmacro.xarray.wl2) at=300n
.meas tran wl3_v find v(xmacro.xarray.wl3) at=300n
.meas tran wl4_v find v(xmacro.xarray.wl4) at=300n
.meas tran wl5_v find v(xmacro.xarray.wl5) at=300n
.meas tran wl6_v find v(xmacro.xarray.wl6) at=300n
.meas tran wl7_v find v(xmacro.xarray.wl7) at=300n
.meas tran wl8_v find v(xmacro.xarray.wl8) at=300n
.meas tran wl9_v find v(xmacro.xarray.wl9) at=300n
.meas tran wl10_v find v(xmacro.xarray.wl10) at=300n
.meas tran wl11_v find v(xmacro.xarray.wl11) at=300n
.meas tran wl12_v find v(xmacro.xarray.wl12) at=300n
.meas tran wl13_v find v(xmacro.xarray.wl13) at=300n
.meas tran wl14_v find v(xmacro.xarray.wl14) at=300n
.meas tran wl15_v find v(xmacro.xarray.wl15) at=300n
.meas tran dout0_v find v(dout0) at=300n
.meas tran dout1_v find v(dout1) at=300n
.meas tran dout2_v find v(dout2) at=300n
.meas tran dout3_v find v(dout3) at=300n
.meas tran dout4_v find v(dout4) at=300n
.meas tran dout5_v find v(dout5) at=300n
.meas tran dout6_v find v(dout6) at=300n
.meas tran dout7_v find v(dout7) at=300n
.meas tran dout8_v find v(dout8) at=300n
.meas tran dout9_v find v(dout9) at=300n
.meas tran dout10_v find v(dout10) at=300n
.meas tran dout11_v find v(dout11) at=300n
.meas tran dout12_v find v(dout12) at=300n
.meas tran dout13_v find v(dout13) at=300n
.meas tran dout14_v find v(dout14) at=300n
.meas tran dout15_v find v(dout15) at=300n

* percent of vdd; precharge must be on (pch_n low), every wordline, sae and dout low
.meas tran pch_n_pct param='100*pch_n_v/vdd'
.meas tran sae_pct param='100*sae_v/vdd'
.meas tran wl_max_pct param='100*max(max(max(max(max(rwl_v, wl0_v), max(wl1_v, wl2_v)), max(max(wl3_v, wl4_v), max(wl5_v, wl6_v))), max(max(max(wl7_v, wl8_v), max(wl9_v, wl10_v)), max(max(wl11_v, wl12_v), max(wl13_v, wl14_v)))), wl15_v)/vdd'
.meas tran dout_max_pct param='100*max(max(max(max(dout0_v, dout1_v), max(dout2_v, dout3_v)), max(max(dout4_v, dout5_v), max(dout6_v, dout7_v))), max(max(max(dout8_v, dout9_v), max(dout10_v, dout11_v)), max(max(dout12_v, dout13_v), max(dout14_v, dout15_v))))/vdd'
.end
