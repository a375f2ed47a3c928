Korvel timing control, replica column and one data column, read and write cycles

.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/xschem/bitcell.spice
.include build/xschem/replica_cell.spice
.include build/xschem/precharge.spice
.include build/xschem/write_driver.spice
.include build/xschem/sense_amp.spice
.include build/xschem/output_latch.spice
.include build/xschem/predecoder.spice
.include build/xschem/wordline_driver.spice
.include build/xschem/timing_control.spice
.include spice/replica_column.spice

vsupply vdd 0 {vdd}

* clock, 20 MHz, first rising edge at 10 ns
vclock clock_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xclockbuf0 clock_early clock_src vdd 0 sg13g2_buf_2
xclockbuf1 clock_1 clock_early vdd 0 sg13g2_buf_2
xclockbuf2 clock_2 clock_1 vdd 0 sg13g2_buf_2
xclockbuf3 clock_3 clock_2 vdd 0 sg13g2_buf_2
xclockbuf4 clk clock_3 vdd 0 sg13g2_buf_2

* reset for the first 5 ns
vreset reset_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xresetbuf rst reset_src vdd 0 sg13g2_buf_2
xresetinv rst_n rst vdd 0 sg13g2_inv_1

* inputs change while the clock is low
* cycle 1 reads row 5, cycle 2 reads row 10, cycle 3 writes 1 to row 5, cycle 4 reads row 5
va0 a0_src 0 pwl(0 0 1n 0 1.1n {vdd} 35n {vdd} 35.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n {vdd})
va1 a1_src 0 pwl(0 0 1n 0 1.1n 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n 0)
va2 a2_src 0 pwl(0 0 1n 0 1.1n {vdd} 35n {vdd} 35.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n {vdd})
va3 a3_src 0 pwl(0 0 1n 0 1.1n 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n 0)
vwe we_src 0 pwl(0 0 1n 0 1.1n 0 35n 0 35.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n 0)
vdin din_src 0 pwl(0 0 1n 0 1.1n 0 35n 0 35.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n {vdd})
venable en_src 0 {vdd}
xa0buf a0_d a0_src vdd 0 sg13g2_buf_2
xa1buf a1_d a1_src vdd 0 sg13g2_buf_2
xa2buf a2_d a2_src vdd 0 sg13g2_buf_2
xa3buf a3_d a3_src vdd 0 sg13g2_buf_2
xwebuf we_d we_src vdd 0 sg13g2_buf_2
xdinbuf din_d din_src vdd 0 sg13g2_buf_2
xenbuf en_d en_src vdd 0 sg13g2_buf_2

* input registers
xa0reg a0_q a0_qn clk a0_d rst_n vdd 0 sg13g2_dfrbp_1
xa1reg a1_q a1_qn clk a1_d rst_n vdd 0 sg13g2_dfrbp_1
xa2reg a2_q a2_qn clk a2_d rst_n vdd 0 sg13g2_dfrbp_1
xa3reg a3_q a3_qn clk a3_d rst_n vdd 0 sg13g2_dfrbp_1
xdinreg din_q din_qn clk din_d rst_n vdd 0 sg13g2_dfrbp_1
xwereg we_q we_qn clk we_d rst_n vdd 0 sg13g2_dfrbp_1

* act is set by the rising edge and cleared while the clock is low. The flop's reset is
* released from an earlier tap of the clock chain to meet its recovery time.
xactclear act_clear_n clock_early rst_n vdd 0 sg13g2_and2_1
xactreg act act_n clk en_d act_clear_n vdd 0 sg13g2_dfrbp_1

* predecoders and wordline drivers
xpredecode_low a0_q a1_q pa0 pa1 pa2 pa3 vdd 0 predecoder
xpredecode_high a2_q a3_q pb0 pb1 pb2 pb3 vdd 0 predecoder
xdriver0 pa0 pb0 wl_en wl0 vdd 0 wordline_driver
xdriver1 pa1 pb0 wl_en wl1 vdd 0 wordline_driver
xdriver2 pa2 pb0 wl_en wl2 vdd 0 wordline_driver
xdriver3 pa3 pb0 wl_en wl3 vdd 0 wordline_driver
xdriver4 pa0 pb1 wl_en wl4 vdd 0 wordline_driver
xdriver5 pa1 pb1 wl_en wl5 vdd 0 wordline_driver
xdriver6 pa2 pb1 wl_en wl6 vdd 0 wordline_driver
xdriver7 pa3 pb1 wl_en wl7 vdd 0 wordline_driver
xdriver8 pa0 pb2 wl_en wl8 vdd 0 wordline_driver
xdriver9 pa1 pb2 wl_en wl9 vdd 0 wordline_driver
xdriver10 pa2 pb2 wl_en wl10 vdd 0 wordline_driver
xdriver11 pa3 pb2 wl_en wl11 vdd 0 wordline_driver
xdriver12 pa0 pb3 wl_en wl12 vdd 0 wordline_driver
xdriver13 pa1 pb3 wl_en wl13 vdd 0 wordline_driver
xdriver14 pa2 pb3 wl_en wl14 vdd 0 wordline_driver
xdriver15 pa3 pb3 wl_en wl15 vdd 0 wordline_driver

* data column
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb wl1 vdd 0 bitcell
xcell2 bl blb wl2 vdd 0 bitcell
xcell3 bl blb wl3 vdd 0 bitcell
xcell4 bl blb wl4 vdd 0 bitcell
xcell5 bl blb wl5 vdd 0 bitcell
xcell6 bl blb wl6 vdd 0 bitcell
xcell7 bl blb wl7 vdd 0 bitcell
xcell8 bl blb wl8 vdd 0 bitcell
xcell9 bl blb wl9 vdd 0 bitcell
xcell10 bl blb wl10 vdd 0 bitcell
xcell11 bl blb wl11 vdd 0 bitcell
xcell12 bl blb wl12 vdd 0 bitcell
xcell13 bl blb wl13 vdd 0 bitcell
xcell14 bl blb wl14 vdd 0 bitcell
xcell15 bl blb wl15 vdd 0 bitcell
xprecharge bl blb pch_n vdd precharge
xwrite bl blb din_q wen vdd 0 write_driver
xsense bl blb sae sa_q sa_qb vdd 0 sense_amp
xlatch sa_q sa_qb sae rst dout ready vdd 0 output_latch
xdoutreg dout_reg dout_regn clk dout rst_n vdd 0 sg13g2_dfrbp_1

* rest of rows 5 and 10
xrow5cell1 vdd vdd wl5 vdd 0 bitcell
xrow5cell2 vdd vdd wl5 vdd 0 bitcell
xrow5cell3 vdd vdd wl5 vdd 0 bitcell
xrow5cell4 vdd vdd wl5 vdd 0 bitcell
xrow5cell5 vdd vdd wl5 vdd 0 bitcell
xrow5cell6 vdd vdd wl5 vdd 0 bitcell
xrow5cell7 vdd vdd wl5 vdd 0 bitcell
xrow5cell8 vdd vdd wl5 vdd 0 bitcell
xrow5cell9 vdd vdd wl5 vdd 0 bitcell
xrow5cell10 vdd vdd wl5 vdd 0 bitcell
xrow5cell11 vdd vdd wl5 vdd 0 bitcell
xrow5cell12 vdd vdd wl5 vdd 0 bitcell
xrow5cell13 vdd vdd wl5 vdd 0 bitcell
xrow5cell14 vdd vdd wl5 vdd 0 bitcell
xrow5cell15 vdd vdd wl5 vdd 0 bitcell
xrow10cell1 vdd vdd wl10 vdd 0 bitcell
xrow10cell2 vdd vdd wl10 vdd 0 bitcell
xrow10cell3 vdd vdd wl10 vdd 0 bitcell
xrow10cell4 vdd vdd wl10 vdd 0 bitcell
xrow10cell5 vdd vdd wl10 vdd 0 bitcell
xrow10cell6 vdd vdd wl10 vdd 0 bitcell
xrow10cell7 vdd vdd wl10 vdd 0 bitcell
xrow10cell8 vdd vdd wl10 vdd 0 bitcell
xrow10cell9 vdd vdd wl10 vdd 0 bitcell
xrow10cell10 vdd vdd wl10 vdd 0 bitcell
xrow10cell11 vdd vdd wl10 vdd 0 bitcell
xrow10cell12 vdd vdd wl10 vdd 0 bitcell
xrow10cell13 vdd vdd wl10 vdd 0 bitcell
xrow10cell14 vdd vdd wl10 vdd 0 bitcell
xrow10cell15 vdd vdd wl10 vdd 0 bitcell

* loads of the other 15 columns on pch_n, wen and sae
xprechargeload1 vdd vdd pch_n vdd precharge
xwriteload1 vdd vdd din_q wen vdd 0 write_driver
xsenseload1 vdd vdd sae load_q1 load_qb1 vdd 0 sense_amp
xlatchload1 load_q1 load_qb1 sae rst load_dout1 load_ready1 vdd 0 output_latch
xprechargeload2 vdd vdd pch_n vdd precharge
xwriteload2 vdd vdd din_q wen vdd 0 write_driver
xsenseload2 vdd vdd sae load_q2 load_qb2 vdd 0 sense_amp
xlatchload2 load_q2 load_qb2 sae rst load_dout2 load_ready2 vdd 0 output_latch
xprechargeload3 vdd vdd pch_n vdd precharge
xwriteload3 vdd vdd din_q wen vdd 0 write_driver
xsenseload3 vdd vdd sae load_q3 load_qb3 vdd 0 sense_amp
xlatchload3 load_q3 load_qb3 sae rst load_dout3 load_ready3 vdd 0 output_latch
xprechargeload4 vdd vdd pch_n vdd precharge
xwriteload4 vdd vdd din_q wen vdd 0 write_driver
xsenseload4 vdd vdd sae load_q4 load_qb4 vdd 0 sense_amp
xlatchload4 load_q4 load_qb4 sae rst load_dout4 load_ready4 vdd 0 output_latch
xprechargeload5 vdd vdd pch_n vdd precharge
xwriteload5 vdd vdd din_q wen vdd 0 write_driver
xsenseload5 vdd vdd sae load_q5 load_qb5 vdd 0 sense_amp
xlatchload5 load_q5 load_qb5 sae rst load_dout5 load_ready5 vdd 0 output_latch
xprechargeload6 vdd vdd pch_n vdd precharge
xwriteload6 vdd vdd din_q wen vdd 0 write_driver
xsenseload6 vdd vdd sae load_q6 load_qb6 vdd 0 sense_amp
xlatchload6 load_q6 load_qb6 sae rst load_dout6 load_ready6 vdd 0 output_latch
xprechargeload7 vdd vdd pch_n vdd precharge
xwriteload7 vdd vdd din_q wen vdd 0 write_driver
xsenseload7 vdd vdd sae load_q7 load_qb7 vdd 0 sense_amp
xlatchload7 load_q7 load_qb7 sae rst load_dout7 load_ready7 vdd 0 output_latch
xprechargeload8 vdd vdd pch_n vdd precharge
xwriteload8 vdd vdd din_q wen vdd 0 write_driver
xsenseload8 vdd vdd sae load_q8 load_qb8 vdd 0 sense_amp
xlatchload8 load_q8 load_qb8 sae rst load_dout8 load_ready8 vdd 0 output_latch
xprechargeload9 vdd vdd pch_n vdd precharge
xwriteload9 vdd vdd din_q wen vdd 0 write_driver
xsenseload9 vdd vdd sae load_q9 load_qb9 vdd 0 sense_amp
xlatchload9 load_q9 load_qb9 sae rst load_dout9 load_ready9 vdd 0 output_latch
xprechargeload10 vdd vdd pch_n vdd precharge
xwriteload10 vdd vdd din_q wen vdd 0 write_driver
xsenseload10 vdd vdd sae load_q10 load_qb10 vdd 0 sense_amp
xlatchload10 load_q10 load_qb10 sae rst load_dout10 load_ready10 vdd 0 output_latch
xprechargeload11 vdd vdd pch_n vdd precharge
xwriteload11 vdd vdd din_q wen vdd 0 write_driver
xsenseload11 vdd vdd sae load_q11 load_qb11 vdd 0 sense_amp
xlatchload11 load_q11 load_qb11 sae rst load_dout11 load_ready11 vdd 0 output_latch
xprechargeload12 vdd vdd pch_n vdd precharge
xwriteload12 vdd vdd din_q wen vdd 0 write_driver
xsenseload12 vdd vdd sae load_q12 load_qb12 vdd 0 sense_amp
xlatchload12 load_q12 load_qb12 sae rst load_dout12 load_ready12 vdd 0 output_latch
xprechargeload13 vdd vdd pch_n vdd precharge
xwriteload13 vdd vdd din_q wen vdd 0 write_driver
xsenseload13 vdd vdd sae load_q13 load_qb13 vdd 0 sense_amp
xlatchload13 load_q13 load_qb13 sae rst load_dout13 load_ready13 vdd 0 output_latch
xprechargeload14 vdd vdd pch_n vdd precharge
xwriteload14 vdd vdd din_q wen vdd 0 write_driver
xsenseload14 vdd vdd sae load_q14 load_qb14 vdd 0 sense_amp
xlatchload14 load_q14 load_qb14 sae rst load_dout14 load_ready14 vdd 0 output_latch
xprechargeload15 vdd vdd pch_n vdd precharge
xwriteload15 vdd vdd din_q wen vdd 0 write_driver
xsenseload15 vdd vdd sae load_q15 load_qb15 vdd 0 sense_amp
xlatchload15 load_q15 load_qb15 sae rst load_dout15 load_ready15 vdd 0 output_latch

* replica column and timing control
xreplica wl_en pch_n rbl rwl vdd 0 replica_column
xtc act we_q rst rbl rwl ready ready ready ready ready ready ready ready ready ready ready ready ready ready ready ready wl_en pch_n sae wen vdd 0 timing_control

* stored data: row 5 holds 0, row 10 holds 1, others alternate
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xreplica.xcolumnload0.q)={vdd} v(xreplica.xcolumnload0.qb)=0
.ic v(xreplica.xcolumnload1.q)={vdd} v(xreplica.xcolumnload1.qb)=0
.ic v(xreplica.xcolumnload2.q)={vdd} v(xreplica.xcolumnload2.qb)=0
.ic v(xreplica.xcolumnload3.q)={vdd} v(xreplica.xcolumnload3.qb)=0
.ic v(xreplica.xcolumnload4.q)={vdd} v(xreplica.xcolumnload4.qb)=0
.ic v(xreplica.xcolumnload5.q)={vdd} v(xreplica.xcolumnload5.qb)=0
.ic v(xreplica.xcolumnload6.q)={vdd} v(xreplica.xcolumnload6.qb)=0
.ic v(xreplica.xcolumnload7.q)={vdd} v(xreplica.xcolumnload7.qb)=0
.ic v(xreplica.xcolumnload8.q)={vdd} v(xreplica.xcolumnload8.qb)=0
.ic v(xreplica.xcolumnload9.q)={vdd} v(xreplica.xcolumnload9.qb)=0
.ic v(xreplica.xcolumnload10.q)={vdd} v(xreplica.xcolumnload10.qb)=0
.ic v(xreplica.xcolumnload11.q)={vdd} v(xreplica.xcolumnload11.qb)=0
.ic v(xrow5cell1.q)={vdd} v(xrow5cell1.qb)=0
.ic v(xrow5cell2.q)={vdd} v(xrow5cell2.qb)=0
.ic v(xrow5cell3.q)={vdd} v(xrow5cell3.qb)=0
.ic v(xrow5cell4.q)={vdd} v(xrow5cell4.qb)=0
.ic v(xrow5cell5.q)={vdd} v(xrow5cell5.qb)=0
.ic v(xrow5cell6.q)={vdd} v(xrow5cell6.qb)=0
.ic v(xrow5cell7.q)={vdd} v(xrow5cell7.qb)=0
.ic v(xrow5cell8.q)={vdd} v(xrow5cell8.qb)=0
.ic v(xrow5cell9.q)={vdd} v(xrow5cell9.qb)=0
.ic v(xrow5cell10.q)={vdd} v(xrow5cell10.qb)=0
.ic v(xrow5cell11.q)={vdd} v(xrow5cell11.qb)=0
.ic v(xrow5cell12.q)={vdd} v(xrow5cell12.qb)=0
.ic v(xrow5cell13.q)={vdd} v(xrow5cell13.qb)=0
.ic v(xrow5cell14.q)={vdd} v(xrow5cell14.qb)=0
.ic v(xrow5cell15.q)={vdd} v(xrow5cell15.qb)=0
.ic v(xrow10cell1.q)={vdd} v(xrow10cell1.qb)=0
.ic v(xrow10cell2.q)={vdd} v(xrow10cell2.qb)=0
.ic v(xrow10cell3.q)={vdd} v(xrow10cell3.qb)=0
.ic v(xrow10cell4.q)={vdd} v(xrow10cell4.qb)=0
.ic v(xrow10cell5.q)={vdd} v(xrow10cell5.qb)=0
.ic v(xrow10cell6.q)={vdd} v(xrow10cell6.qb)=0
.ic v(xrow10cell7.q)={vdd} v(xrow10cell7.qb)=0
.ic v(xrow10cell8.q)={vdd} v(xrow10cell8.qb)=0
.ic v(xrow10cell9.q)={vdd} v(xrow10cell9.qb)=0
.ic v(xrow10cell10.q)={vdd} v(xrow10cell10.qb)=0
.ic v(xrow10cell11.q)={vdd} v(xrow10cell11.qb)=0
.ic v(xrow10cell12.q)={vdd} v(xrow10cell12.qb)=0
.ic v(xrow10cell13.q)={vdd} v(xrow10cell13.qb)=0
.ic v(xrow10cell14.q)={vdd} v(xrow10cell14.qb)=0
.ic v(xrow10cell15.q)={vdd} v(xrow10cell15.qb)=0
.ic v(xreplica.xrowload0.q)={vdd} v(xreplica.xrowload0.qb)=0
.ic v(xreplica.xrowload1.q)={vdd} v(xreplica.xrowload1.qb)=0
.ic v(xreplica.xrowload2.q)={vdd} v(xreplica.xrowload2.qb)=0
.ic v(xreplica.xrowload3.q)={vdd} v(xreplica.xrowload3.qb)=0
.ic v(xreplica.xrowload4.q)={vdd} v(xreplica.xrowload4.qb)=0
.ic v(xreplica.xrowload5.q)={vdd} v(xreplica.xrowload5.qb)=0
.ic v(xreplica.xrowload6.q)={vdd} v(xreplica.xrowload6.qb)=0
.ic v(xreplica.xrowload7.q)={vdd} v(xreplica.xrowload7.qb)=0
.ic v(xreplica.xrowload8.q)={vdd} v(xreplica.xrowload8.qb)=0
.ic v(xreplica.xrowload9.q)={vdd} v(xreplica.xrowload9.qb)=0
.ic v(xreplica.xrowload10.q)={vdd} v(xreplica.xrowload10.qb)=0
.ic v(xreplica.xrowload11.q)={vdd} v(xreplica.xrowload11.qb)=0

.control
set num_threads=1
option reltol=1e-4 method=gear
save vdd clk act pa1 pa2 pb1 pb2 wl_en pch_n sae wen wl5 wl10 rwl rbl bl blb dout ready xtc.done
tran 50p 210n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10

* reads
set cycles = ( 1 2 4 )
set rows = ( 5 10 5 )
let index = 0
foreach name read0 read1 read1_after_write
  let index = index + 1
  set position = "$&index"
  set row = $rows[$position]
  let start_time = $cycles[$position] * 50e-9 - 41e-9
  let stop_time = start_time + 41e-9
  set start = "$&start_time"
  set stop = "$&stop_time"
  meas tran t_clk when v(clk)=half rise=1 from=$start to=$stop
  meas tran t_wl_en when v(wl_en)=half rise=1 from=$start to=$stop
  meas tran t_wl when v(wl$row)=half rise=1 from=$start to=$stop
  meas tran t_rwl when v(rwl)=half rise=1 from=$start to=$stop
  meas tran t_done when v(xtc.done)=half rise=1 from=$start to=$stop
  meas tran t_sae when v(sae)=half rise=1 from=$start to=$stop
  meas tran t_pch_off when v(pch_n)=half rise=1 from=$start to=$stop
  meas tran t_pch_on when v(pch_n)=half fall=1 from=$start to=$stop
  meas tran bl_sae find v(bl) at=t_sae
  meas tran blb_sae find v(blb) at=t_sae
  meas tran dout_end find v(dout) at=$stop
  let split_mv = 1000 * abs(bl_sae - blb_sae)
  let wl_en_ns = (t_wl_en - t_clk) * 1e9
  let wl_ns = (t_wl - t_clk) * 1e9
  let rwl_ns = (t_rwl - t_clk) * 1e9
  let done_ns = (t_done - t_clk) * 1e9
  let sae_ns = (t_sae - t_clk) * 1e9
  let pch_off_ns = (t_pch_off - t_clk) * 1e9
  let pch_on_ns = (t_pch_on - t_clk) * 1e9
  let dout_bit = dout_end gt half
  echo {$name}_split_mv = $&split_mv
  echo {$name}_clk_to_wl_en_ns = $&wl_en_ns
  echo {$name}_clk_to_wl_ns = $&wl_ns
  echo {$name}_clk_to_rwl_ns = $&rwl_ns
  echo {$name}_clk_to_done_ns = $&done_ns
  echo {$name}_clk_to_sae_ns = $&sae_ns
  echo {$name}_clk_to_pch_off_ns = $&pch_off_ns
  echo {$name}_clk_to_pch_on_ns = $&pch_on_ns
  echo {$name}_dout = $&dout_bit
  * a failed measurement would otherwise keep the previous cycle's value
  unlet t_clk t_wl_en t_wl t_rwl t_done t_sae t_pch_off t_pch_on bl_sae blb_sae dout_end
end

* write, cycle 3
meas tran t_clk when v(clk)=half rise=1 from=109n to=150n
meas tran t_wl_en when v(wl_en)=half rise=1 from=109n to=150n
meas tran t_wl when v(wl5)=half rise=1 from=109n to=150n
meas tran t_done when v(xtc.done)=half rise=1 from=109n to=150n
meas tran t_wen when v(wen)=half rise=1 from=109n to=150n
meas tran t_wl_off when v(wl5)=tenth fall=1 from=109n to=160n
meas tran t_pch_off when v(pch_n)=half rise=1 from=109n to=150n
meas tran t_pch_on when v(pch_n)=half fall=1 from=109n to=160n
meas tran sae_max max v(sae) from=109n to=160n
let wl_en_ns = (t_wl_en - t_clk) * 1e9
let wl_ns = (t_wl - t_clk) * 1e9
let done_ns = (t_done - t_clk) * 1e9
let wen_ns = (t_wen - t_clk) * 1e9
let pch_off_ns = (t_pch_off - t_clk) * 1e9
let pch_on_ns = (t_pch_on - t_clk) * 1e9
let margin_ps = (t_pch_on - t_wl_off) * 1e12
let sae_max_mv = 1000 * sae_max
echo write_clk_to_wl_en_ns = $&wl_en_ns
echo write_clk_to_wl_ns = $&wl_ns
echo write_clk_to_done_ns = $&done_ns
echo write_clk_to_wen_ns = $&wen_ns
echo write_clk_to_pch_off_ns = $&pch_off_ns
echo write_clk_to_pch_on_ns = $&pch_on_ns
echo write_wl_low_to_pch_on_ps = $&margin_ps
echo write_sae_peak_mv = $&sae_max_mv

* address settling, cycle 2 moves every predecoded line
meas tran t_clk when v(clk)=half rise=1 from=59n to=100n
meas tran t_pa1 when v(pa1)=half fall=1 from=59n to=100n
meas tran t_pb1 when v(pb1)=half fall=1 from=59n to=100n
meas tran t_pa2 when v(pa2)=half rise=1 from=59n to=100n
meas tran t_pb2 when v(pb2)=half rise=1 from=59n to=100n
meas tran t_wl_en when v(wl_en)=half rise=1 from=59n to=100n
let address_settled = max(max(t_pa1, t_pb1), max(t_pa2, t_pb2))
let clk_to_address_ns = (address_settled - t_clk) * 1e9
let address_to_wl_en_ns = (t_wl_en - address_settled) * 1e9
echo clk_to_address_ns = $&clk_to_address_ns
echo address_to_wl_en_ns = $&address_to_wl_en_ns

* unselected rows
meas tran row5_peak max v(wl5) from=59n to=110n
meas tran row10_peak_before max v(wl10) from=0n to=59n
meas tran row10_peak_after max v(wl10) from=110n to=210n
let unselected_wl_peak_mv = 1000 * max(row5_peak, max(row10_peak_before, row10_peak_after))
echo unselected_wl_peak_mv = $&unselected_wl_peak_mv

* precharge active while a wordline is above a tenth of vdd
let precharging = v(pch_n) lt half
let row_open = (v(wl5) gt tenth) + (v(wl10) gt tenth) + (v(rwl) gt tenth)
let overlap = precharging * (row_open gt 0)
meas tran overlap_s integ overlap from=0 to=210n
let overlap_ps = overlap_s * 1e12
echo overlap_ps = $&overlap_ps
.endc

.end
