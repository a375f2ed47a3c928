* korvel one-column read: one data column with its replica column, timing control, wordline driver and output latch
* row 15 is read holding 1, written to 0, and read again; the other 15 columns appear as their loads on the shared lines
.include ../spice/column.spice
.include ../spice/replica_column.spice

* supplies; the column, its latch and the self-timing are fed apart to give their shares
vsupply vdd 0 {vdd}
vcolumn vdd_column 0 {vdd}
vlatch vdd_latch 0 {vdd}
vtiming vdd_timing 0 {vdd}
vrow vdd_row 0 {vdd}
vbench vbench 0 {vdd}

* act, we_q and rst as the sequencer drives them, through kit buffers
vact act_src 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0)
vwe we_src 0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
vdin din_src 0 0
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xactbuf act act_src vbench 0 sg13g2_buf_2
xwebuf we_q we_src vbench 0 sg13g2_buf_2
xdinbuf din din_src vbench 0 sg13g2_buf_2
xrstbuf rst rst_src vbench 0 sg13g2_buf_2

* row 15: its driver, the cell of this column and the gates of the other 15
xdriver vdd vdd wl_en wl15 vdd_row 0 wordline_driver
xrowload0 0 vdd wl15 vdd 0 replica_cell
xrowload1 0 vdd wl15 vdd 0 replica_cell
xrowload2 0 vdd wl15 vdd 0 replica_cell
xrowload3 0 vdd wl15 vdd 0 replica_cell
xrowload4 0 vdd wl15 vdd 0 replica_cell
xrowload5 0 vdd wl15 vdd 0 replica_cell
xrowload6 0 vdd wl15 vdd 0 replica_cell
xrowload7 0 vdd wl15 vdd 0 replica_cell
xrowload8 0 vdd wl15 vdd 0 replica_cell
xrowload9 0 vdd wl15 vdd 0 replica_cell
xrowload10 0 vdd wl15 vdd 0 replica_cell
xrowload11 0 vdd wl15 vdd 0 replica_cell
xrowload12 0 vdd wl15 vdd 0 replica_cell
xrowload13 0 vdd wl15 vdd 0 replica_cell
xrowload14 0 vdd wl15 vdd 0 replica_cell

* the data column, rows 0 to 14 closed
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pch_n wen din sae tail_en sa_q sa_qb vdd_column vdd_column vdd_column 0 column
xlatch sa_q sa_qb sae rst dout ready tail_en vdd_latch 0 output_latch
xflop flop_q flop_qn 0 dout vbench vbench 0 sg13g2_dfrbp_1
xcdout dout 0 cparasitic c=10f

* self-timing, the other 15 latches ready
xreplica wl_en pch_n rbl rwl vdd_timing 0 replica_column
xtiming act we_q rst rbl rwl ready vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl_en pch_n sae wen vdd_timing 0 timing_control

* the other 15 columns and wordline drivers on the shared lines, from the gate_cap bench at tt
* (1.68 fF/um nmos, 1.44 fF/um pmos at l = 0.13 um; 9.5 fF/um2 channel and 0.44 fF/um overlap
* for the long tail) and each column's extracted wire: sae 1.64 tail + 0.86 resets + 0.47 latch
* inverter + 1.45 wire, pch_n 0.79 + 1.02, wen 1.34 + 0.99, wl_en 2.20 a driver, fF
xsaeload sae 0 cparasitic c=66.3f
xpchload pch_n 0 cparasitic c=27.2f
xwenload wen 0 cparasitic c=35f
xwlenload wl_en 0 cparasitic c=33f

* this column's own lines as estimated in the array: ready to its group's nand4 from an outer
* column of the group, the outputs down to the latch
xwready ready 0 cparasitic c=1.87f
xwsaq sa_q 0 cparasitic c=0.75f
xwsaqb sa_qb 0 cparasitic c=0.75f

.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0

.control
save v(vdd) i(vcolumn) i(vlatch) i(vtiming) i(vrow) v(act) v(wl15) v(sae) v(dout) v(xcolumn.bl) v(xcolumn.blb) v(xlatch.set) v(xlatch.clear)
tran 0.5n 360n
let supply = v(vdd)[0]
let half = 0.5 * supply
meas tran act_first when v(act) = half rise=1
meas tran act_third when v(act) = half rise=3
meas tran wl_first when v(wl15) = half rise=1
meas tran wl_third when v(wl15) = half rise=3
meas tran sae_first when v(sae) = half rise=1
meas tran sae_second when v(sae) = half rise=2
meas tran set_first when v(xlatch.set) = half rise=1
meas tran clear_second when v(xlatch.clear) = half rise=1 td=100n
meas tran dout_rise when v(dout) = half rise=1
meas tran dout_fall when v(dout) = half fall=1
meas tran dout_first find v(dout) at=34n
meas tran dout_third find v(dout) at=134n
meas tran bl_first find v(xcolumn.bl) at=sae_first
meas tran blb_first find v(xcolumn.blb) at=sae_first
meas tran bl_second find v(xcolumn.bl) at=sae_second
meas tran blb_second find v(xcolumn.blb) at=sae_second
meas tran bl_low min v(xcolumn.bl) from=110n to=134n
meas tran blb_low min v(xcolumn.blb) from=10n to=34n
let wrong_reads = (dout_first lt half) + (dout_third gt half)
let access_ns = 1e9 * max(dout_rise - act_first, dout_fall - act_third)
let act_to_wl_ns = 1e9 * max(wl_first - act_first, wl_third - act_third)
let wl_to_sae_ns = 1e9 * max(sae_first - wl_first, sae_second - wl_third)
let sae_to_restore_ns = 1e9 * max(set_first - sae_first, clear_second - sae_second)
let restore_to_dout_ns = 1e9 * max(dout_rise - set_first, dout_fall - clear_second)
let split_mv = 1e3 * min(bl_first - blb_first, blb_second - bl_second)
let bl_swing_mv = 1e3 * (supply - min(bl_low, blb_low))
print wrong_reads access_ns act_to_wl_ns wl_to_sae_ns sae_to_restore_ns restore_to_dout_ns split_mv bl_swing_mv

* energy by block in the two reads (9 to 59 ns and 109 to 159 ns) and the write between them;
* the cells without .ic settle during the first read, so the column's own share comes from the second
meas tran column_reread_charge integ i(vcolumn) from=109n to=159n
meas tran column_write_charge integ i(vcolumn) from=59n to=109n
meas tran latch_read_charge integ i(vlatch) from=9n to=59n
meas tran latch_reread_charge integ i(vlatch) from=109n to=159n
meas tran latch_write_charge integ i(vlatch) from=59n to=109n
meas tran timing_read_charge integ i(vtiming) from=9n to=59n
meas tran timing_reread_charge integ i(vtiming) from=109n to=159n
meas tran timing_write_charge integ i(vtiming) from=59n to=109n
let column_read_pj = -1e12 * supply * (column_reread_charge + 0.5 * (latch_read_charge + latch_reread_charge))
let column_write_pj = -1e12 * supply * (column_write_charge + latch_write_charge)
let timing_read_pj = -0.5e12 * supply * (timing_read_charge + timing_reread_charge)
let timing_write_pj = -1e12 * supply * timing_write_charge

* leakage once the column has settled
meas tran column_leak avg i(vcolumn) from=260n to=360n
meas tran latch_leak avg i(vlatch) from=260n to=360n
meas tran timing_leak avg i(vtiming) from=260n to=360n
meas tran row_leak avg i(vrow) from=260n to=360n
let column_ua = -1e6 * (column_leak + latch_leak)
let timing_ua = -1e6 * timing_leak
let driver_ua = -1e6 * row_leak
print column_read_pj column_write_pj timing_read_pj timing_write_pj column_ua timing_ua driver_ua
.endc
.end
