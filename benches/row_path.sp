* korvel wordline path: sequencer, predecoders, timing control and the wordline drivers into 16 drawn columns
.include ../spice/column.spice
.include ../spice/replica_column.spice
.include ../build/sequencer/sequencer.spice

* block supplies
vsequencer vdd_sequencer 0 {vdd}
vpredecoder vdd_predecoder 0 {vdd}
vdriver vdd_driver 0 {vdd}
vtiming vdd_timing 0 {vdd}
vcolumns vdd_columns 0 {vdd}
vbench vbench 0 {vdd}

* two edges release the reset, then a read of row 15 at 50 ns; the clock stops low at 75 ns
vclk clk_src 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0)
vrst rst_n_src 0 pwl(0 0 10n 0 10.1n {vdd})
ven en_src 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vaddr addr_src 0 pwl(0 0 35n 0 35.1n {vdd})

* inputs through kit buffers
xbuf_clk clk clk_src vbench 0 sg13g2_buf_2
xbuf_rst_n rst_n rst_n_src vbench 0 sg13g2_buf_2
xbuf_en en en_src vbench 0 sg13g2_buf_2
xbuf_addr addr addr_src vbench 0 sg13g2_buf_2

* sequencer, write data held low
xsequencer clk rst_n en 0 addr addr addr addr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ act rst we_q a_q0 a_q1 a_q2 a_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd_sequencer 0 sequencer

* row select
xpredecode_low a_q0 a_q1 pl0 pl1 pl2 pl3 vdd_predecoder 0 predecoder
xpredecode_high a_q2 a_q3 ph0 ph1 ph2 ph3 vdd_predecoder 0 predecoder
xrow0 pl0 ph0 wl_en wl0 vdd_driver 0 wordline_driver
xrow1 pl1 ph0 wl_en wl1 vdd_driver 0 wordline_driver
xrow2 pl2 ph0 wl_en wl2 vdd_driver 0 wordline_driver
xrow3 pl3 ph0 wl_en wl3 vdd_driver 0 wordline_driver
xrow4 pl0 ph1 wl_en wl4 vdd_driver 0 wordline_driver
xrow5 pl1 ph1 wl_en wl5 vdd_driver 0 wordline_driver
xrow6 pl2 ph1 wl_en wl6 vdd_driver 0 wordline_driver
xrow7 pl3 ph1 wl_en wl7 vdd_driver 0 wordline_driver
xrow8 pl0 ph2 wl_en wl8 vdd_driver 0 wordline_driver
xrow9 pl1 ph2 wl_en wl9 vdd_driver 0 wordline_driver
xrow10 pl2 ph2 wl_en wl10 vdd_driver 0 wordline_driver
xrow11 pl3 ph2 wl_en wl11 vdd_driver 0 wordline_driver
xrow12 pl0 ph3 wl_en wl12 vdd_driver 0 wordline_driver
xrow13 pl1 ph3 wl_en wl13 vdd_driver 0 wordline_driver
xrow14 pl2 ph3 wl_en wl14 vdd_driver 0 wordline_driver
xrow15 pl3 ph3 wl_en wl15 vdd_driver 0 wordline_driver

* self-timing; no output latch here, so every ready input is high
xreplica wl_en pch_n rbl rwl vdd_timing 0 replica_column
xtiming act we_q rst rbl rwl vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing
+ vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing vdd_timing wl_en pch_n sae wen vdd_timing 0 timing_control

* the drawn columns load every wordline; with no latch to cut them, their tails stay enabled
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q0 sa_qb0 vdd_columns vdd_columns vdd_columns 0 column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q1 sa_qb1 vdd_columns vdd_columns vdd_columns 0 column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q2 sa_qb2 vdd_columns vdd_columns vdd_columns 0 column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q3 sa_qb3 vdd_columns vdd_columns vdd_columns 0 column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q4 sa_qb4 vdd_columns vdd_columns vdd_columns 0 column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q5 sa_qb5 vdd_columns vdd_columns vdd_columns 0 column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q6 sa_qb6 vdd_columns vdd_columns vdd_columns 0 column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q7 sa_qb7 vdd_columns vdd_columns vdd_columns 0 column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q8 sa_qb8 vdd_columns vdd_columns vdd_columns 0 column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q9 sa_qb9 vdd_columns vdd_columns vdd_columns 0 column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q10 sa_qb10 vdd_columns vdd_columns vdd_columns 0 column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q11 sa_qb11 vdd_columns vdd_columns vdd_columns 0 column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q12 sa_qb12 vdd_columns vdd_columns vdd_columns 0 column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q13 sa_qb13 vdd_columns vdd_columns vdd_columns 0 column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q14 sa_qb14 vdd_columns vdd_columns vdd_columns 0 column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen 0 sae vdd_columns sa_q15 sa_qb15 vdd_columns vdd_columns vdd_columns 0 column

.control
save v(vdd_columns) v(clk) v(wl15) i(vsequencer) i(vpredecoder) i(vdriver)
tran 0.5n 300n
let supply = v(vdd_columns)[0]
let half = 0.5 * supply
meas tran clk_edge when v(clk) = half rise=3
meas tran wl_rise when v(wl15) = half rise=1
meas tran sequencer_charge integ i(vsequencer) from=49n to=99n
meas tran predecoder_charge integ i(vpredecoder) from=49n to=99n
meas tran driver_charge integ i(vdriver) from=49n to=99n
meas tran sequencer_leak avg i(vsequencer) from=200n to=300n
meas tran predecoder_leak avg i(vpredecoder) from=200n to=300n
meas tran driver_leak avg i(vdriver) from=200n to=300n
let clk_to_wl_ns = 1e9 * (wl_rise - clk_edge)
let sequencer_pj = -1e12 * supply * sequencer_charge
let row_pj = -1e12 * supply * (predecoder_charge + driver_charge)
let sequencer_ua = -1e6 * sequencer_leak
let predecoder_ua = -0.5e6 * predecoder_leak
let driver_ua = -1e6 * driver_leak / 16
print clk_to_wl_ns sequencer_pj row_pj sequencer_ua predecoder_ua driver_ua
.endc
.end
