* korvel read energy: rows 0 and 1 hold a word and its inverse and are read in turn, so every dout toggles
.include ../spice/korvel.spice

* supplies: the macro's two halves are fed apart to give each its share
vsequencer vdd_sequencer 0 {vdd}
varray vdd_array 0 {vdd}
vbench vbench 0 {vdd}

* stimulus: clock edges from 100 ns, accesses from 200 ns, inputs change 15 ns before each edge
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 24.9n 50n)
vrst rst_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_src 0 pwl(0 0 185n 0 185.1n {vdd})
vwe we_src 0 pwl(0 0 185n 0 185.1n {vdd} 285n {vdd} 285.1n 0)
vaddr0 addr0_src 0 pwl(0 0 235n 0 235.1n {vdd} 285n {vdd} 285.1n 0 335n 0 335.1n {vdd} 385n {vdd} 385.1n 0 435n 0 435.1n {vdd} 485n {vdd} 485.1n 0 535n 0 535.1n {vdd})
vaddr1 addr1_src 0 pwl(0 0)
vaddr2 addr2_src 0 pwl(0 0)
vaddr3 addr3_src 0 pwl(0 0)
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

* the two halves of korvel, as its assembly connects them
xsequencer clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act rst we_q a_q0 a_q1 a_q2 a_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd_sequencer 0 sequencer
xarray a_q0 a_q1 a_q2 a_q3 act we_q rst
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array 0 array

* every cell starts in a known state
.include checkerboard_halves.spice

.control
save v(vdd_array) i(vsequencer) i(varray) @n.xarray.xcolumn0.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn1.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn2.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn3.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn4.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn5.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn6.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn7.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn8.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn9.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn10.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn11.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn12.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn13.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn14.xsense.xm5.nsg13_lv_nmos[ids] @n.xarray.xcolumn15.xsense.xm5.nsg13_lv_nmos[ids]
tran 2n 600n

* four reads, 400 ns to 600 ns
meas tran charge_sequencer integ i(vsequencer) from=395n to=595n
meas tran charge_array integ i(varray) from=395n to=595n
let tail = @n.xarray.xcolumn0.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn1.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn2.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn3.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn4.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn5.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn6.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn7.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn8.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn9.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn10.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn11.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn12.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn13.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn14.xsense.xm5.nsg13_lv_nmos[ids] + @n.xarray.xcolumn15.xsense.xm5.nsg13_lv_nmos[ids]
meas tran charge_sense integ tail from=395n to=595n
let supply = v(vdd_array)[0]
let sequencer_pj = -charge_sequencer*supply/4*1e12
let array_pj = -charge_array*supply/4*1e12
let sense_pj = charge_sense*supply/4*1e12
let read_pj = sequencer_pj + array_pj
print read_pj sequencer_pj array_pj sense_pj
.endc
.end
