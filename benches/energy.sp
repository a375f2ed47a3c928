* korvel read energy: rows 0 and 1 hold a word and its inverse and are read in turn, so every dout toggles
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

* two edges release the reset, then a read every 50 ns from 50 ns; inputs change 15 ns before an edge
vclk clk_src 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0
+ 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd} 275n {vdd} 275.1n 0)
vrst rst_n_src 0 pwl(0 0 10n 0 10.1n {vdd})
ven en_src 0 pwl(0 0 35n 0 35.1n {vdd})
vwe we_src 0 0
vaddr0 addr0_src 0 pwl(0 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n 0 185n 0 185.1n {vdd} 235n {vdd} 235.1n 0)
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

* checkerboard: row 1 holds the inverse of row 0
.include checkerboard.spice

.control
save v(vdd_sa) i(vsequencer) i(vrow) i(vtiming) i(vcell) i(vpch) i(vsa) i(vlatch)
tran 1n 300n

* four reads, 100 ns to 250 ns
meas tran charge_sequencer integ i(vsequencer) from=95n to=295n
meas tran charge_row integ i(vrow) from=95n to=295n
meas tran charge_timing integ i(vtiming) from=95n to=295n
meas tran charge_cell integ i(vcell) from=95n to=295n
meas tran charge_pch integ i(vpch) from=95n to=295n
meas tran charge_sa integ i(vsa) from=95n to=295n
meas tran charge_latch integ i(vlatch) from=95n to=295n
let supply = v(vdd_sa)[0]
let sequencer_pj = -charge_sequencer*supply/4*1e12
let row_pj = -charge_row*supply/4*1e12
let timing_pj = -charge_timing*supply/4*1e12
let cell_pj = -charge_cell*supply/4*1e12
let pch_pj = -charge_pch*supply/4*1e12
let sa_pj = -charge_sa*supply/4*1e12
let latch_pj = -charge_latch*supply/4*1e12
let read_pj = sequencer_pj + row_pj + timing_pj + cell_pj + pch_pj + sa_pj + latch_pj
print read_pj sequencer_pj row_pj timing_pj cell_pj pch_pj sa_pj latch_pj

* effective switched capacitance of each share, E / VDD^2
let sequencer_ff = 1e3 * sequencer_pj / supply^2
let row_ff = 1e3 * row_pj / supply^2
let timing_ff = 1e3 * timing_pj / supply^2
let cell_ff = 1e3 * cell_pj / supply^2
let pch_ff = 1e3 * pch_pj / supply^2
let sa_ff = 1e3 * sa_pj / supply^2
let latch_ff = 1e3 * latch_pj / supply^2
let read_ff = 1e3 * read_pj / supply^2
print read_ff sequencer_ff row_ff timing_ff cell_ff pch_ff sa_ff latch_ff
.endc
.end
