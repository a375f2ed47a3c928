* bit cells, row and column periphery and self-timing, below the sequencer
.include column.spice
.include replica_column.spice

.subckt array a_q0 a_q1 a_q2 a_q3 act we_q rst din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_row vdd_timing vdd_cell vdd_pch vdd_sa vdd_latch vss

* row select
xpredecode_low a_q0 a_q1 pl0 pl1 pl2 pl3 vdd_row vss predecoder
xpredecode_high a_q2 a_q3 ph0 ph1 ph2 ph3 vdd_row vss predecoder
xrow0 pl0 ph0 wl_en wl0 vdd_row vss wordline_driver
xrow1 pl1 ph0 wl_en wl1 vdd_row vss wordline_driver
xrow2 pl2 ph0 wl_en wl2 vdd_row vss wordline_driver
xrow3 pl3 ph0 wl_en wl3 vdd_row vss wordline_driver
xrow4 pl0 ph1 wl_en wl4 vdd_row vss wordline_driver
xrow5 pl1 ph1 wl_en wl5 vdd_row vss wordline_driver
xrow6 pl2 ph1 wl_en wl6 vdd_row vss wordline_driver
xrow7 pl3 ph1 wl_en wl7 vdd_row vss wordline_driver
xrow8 pl0 ph2 wl_en wl8 vdd_row vss wordline_driver
xrow9 pl1 ph2 wl_en wl9 vdd_row vss wordline_driver
xrow10 pl2 ph2 wl_en wl10 vdd_row vss wordline_driver
xrow11 pl3 ph2 wl_en wl11 vdd_row vss wordline_driver
xrow12 pl0 ph3 wl_en wl12 vdd_row vss wordline_driver
xrow13 pl1 ph3 wl_en wl13 vdd_row vss wordline_driver
xrow14 pl2 ph3 wl_en wl14 vdd_row vss wordline_driver
xrow15 pl3 ph3 wl_en wl15 vdd_row vss wordline_driver

* self-timing
xreplica wl_en pch_n rbl rwl vdd_timing vss replica_column
xtiming act we_q rst rbl rwl ready0 ready1 ready2 ready3 ready4 ready5 ready6 ready7 ready8 ready9 ready10 ready11 ready12 ready13 ready14 ready15 wl_en pch_n sae wen vdd_timing vss timing_control

* estimated wire, 0.15 fF/um as on the extracted bitline: each ready line runs 5 um down and
* along to its group's nand4, which sits in the middle of its four columns; sa_q and sa_qb run
* 5 um down to the latch
xwready0 ready0 vss cparasitic c=1.87f
xwready1 ready1 vss cparasitic c=1.12f
xwready2 ready2 vss cparasitic c=1.12f
xwready3 ready3 vss cparasitic c=1.87f
xwready4 ready4 vss cparasitic c=1.87f
xwready5 ready5 vss cparasitic c=1.12f
xwready6 ready6 vss cparasitic c=1.12f
xwready7 ready7 vss cparasitic c=1.87f
xwready8 ready8 vss cparasitic c=1.87f
xwready9 ready9 vss cparasitic c=1.12f
xwready10 ready10 vss cparasitic c=1.12f
xwready11 ready11 vss cparasitic c=1.87f
xwready12 ready12 vss cparasitic c=1.87f
xwready13 ready13 vss cparasitic c=1.12f
xwready14 ready14 vss cparasitic c=1.12f
xwready15 ready15 vss cparasitic c=1.87f
xwsaq0 sa_q0 vss cparasitic c=0.75f
xwsaqb0 sa_qb0 vss cparasitic c=0.75f
xwsaq1 sa_q1 vss cparasitic c=0.75f
xwsaqb1 sa_qb1 vss cparasitic c=0.75f
xwsaq2 sa_q2 vss cparasitic c=0.75f
xwsaqb2 sa_qb2 vss cparasitic c=0.75f
xwsaq3 sa_q3 vss cparasitic c=0.75f
xwsaqb3 sa_qb3 vss cparasitic c=0.75f
xwsaq4 sa_q4 vss cparasitic c=0.75f
xwsaqb4 sa_qb4 vss cparasitic c=0.75f
xwsaq5 sa_q5 vss cparasitic c=0.75f
xwsaqb5 sa_qb5 vss cparasitic c=0.75f
xwsaq6 sa_q6 vss cparasitic c=0.75f
xwsaqb6 sa_qb6 vss cparasitic c=0.75f
xwsaq7 sa_q7 vss cparasitic c=0.75f
xwsaqb7 sa_qb7 vss cparasitic c=0.75f
xwsaq8 sa_q8 vss cparasitic c=0.75f
xwsaqb8 sa_qb8 vss cparasitic c=0.75f
xwsaq9 sa_q9 vss cparasitic c=0.75f
xwsaqb9 sa_qb9 vss cparasitic c=0.75f
xwsaq10 sa_q10 vss cparasitic c=0.75f
xwsaqb10 sa_qb10 vss cparasitic c=0.75f
xwsaq11 sa_q11 vss cparasitic c=0.75f
xwsaqb11 sa_qb11 vss cparasitic c=0.75f
xwsaq12 sa_q12 vss cparasitic c=0.75f
xwsaqb12 sa_qb12 vss cparasitic c=0.75f
xwsaq13 sa_q13 vss cparasitic c=0.75f
xwsaqb13 sa_qb13 vss cparasitic c=0.75f
xwsaq14 sa_q14 vss cparasitic c=0.75f
xwsaqb14 sa_qb14 vss cparasitic c=0.75f
xwsaq15 sa_q15 vss cparasitic c=0.75f
xwsaqb15 sa_qb15 vss cparasitic c=0.75f

* columns
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q0 sae tail_en0 sa_q0 sa_qb0 vdd_cell vdd_pch vdd_sa vss column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q1 sae tail_en1 sa_q1 sa_qb1 vdd_cell vdd_pch vdd_sa vss column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q2 sae tail_en2 sa_q2 sa_qb2 vdd_cell vdd_pch vdd_sa vss column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q3 sae tail_en3 sa_q3 sa_qb3 vdd_cell vdd_pch vdd_sa vss column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q4 sae tail_en4 sa_q4 sa_qb4 vdd_cell vdd_pch vdd_sa vss column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q5 sae tail_en5 sa_q5 sa_qb5 vdd_cell vdd_pch vdd_sa vss column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q6 sae tail_en6 sa_q6 sa_qb6 vdd_cell vdd_pch vdd_sa vss column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q7 sae tail_en7 sa_q7 sa_qb7 vdd_cell vdd_pch vdd_sa vss column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q8 sae tail_en8 sa_q8 sa_qb8 vdd_cell vdd_pch vdd_sa vss column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q9 sae tail_en9 sa_q9 sa_qb9 vdd_cell vdd_pch vdd_sa vss column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q10 sae tail_en10 sa_q10 sa_qb10 vdd_cell vdd_pch vdd_sa vss column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q11 sae tail_en11 sa_q11 sa_qb11 vdd_cell vdd_pch vdd_sa vss column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q12 sae tail_en12 sa_q12 sa_qb12 vdd_cell vdd_pch vdd_sa vss column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q13 sae tail_en13 sa_q13 sa_qb13 vdd_cell vdd_pch vdd_sa vss column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q14 sae tail_en14 sa_q14 sa_qb14 vdd_cell vdd_pch vdd_sa vss column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din_q15 sae tail_en15 sa_q15 sa_qb15 vdd_cell vdd_pch vdd_sa vss column

* outputs
xlatch0 sa_q0 sa_qb0 sae rst dout0 ready0 tail_en0 vdd_latch vss output_latch
xlatch1 sa_q1 sa_qb1 sae rst dout1 ready1 tail_en1 vdd_latch vss output_latch
xlatch2 sa_q2 sa_qb2 sae rst dout2 ready2 tail_en2 vdd_latch vss output_latch
xlatch3 sa_q3 sa_qb3 sae rst dout3 ready3 tail_en3 vdd_latch vss output_latch
xlatch4 sa_q4 sa_qb4 sae rst dout4 ready4 tail_en4 vdd_latch vss output_latch
xlatch5 sa_q5 sa_qb5 sae rst dout5 ready5 tail_en5 vdd_latch vss output_latch
xlatch6 sa_q6 sa_qb6 sae rst dout6 ready6 tail_en6 vdd_latch vss output_latch
xlatch7 sa_q7 sa_qb7 sae rst dout7 ready7 tail_en7 vdd_latch vss output_latch
xlatch8 sa_q8 sa_qb8 sae rst dout8 ready8 tail_en8 vdd_latch vss output_latch
xlatch9 sa_q9 sa_qb9 sae rst dout9 ready9 tail_en9 vdd_latch vss output_latch
xlatch10 sa_q10 sa_qb10 sae rst dout10 ready10 tail_en10 vdd_latch vss output_latch
xlatch11 sa_q11 sa_qb11 sae rst dout11 ready11 tail_en11 vdd_latch vss output_latch
xlatch12 sa_q12 sa_qb12 sae rst dout12 ready12 tail_en12 vdd_latch vss output_latch
xlatch13 sa_q13 sa_qb13 sae rst dout13 ready13 tail_en13 vdd_latch vss output_latch
xlatch14 sa_q14 sa_qb14 sae rst dout14 ready14 tail_en14 vdd_latch vss output_latch
xlatch15 sa_q15 sa_qb15 sae rst dout15 ready15 tail_en15 vdd_latch vss output_latch
.ends array
