.subckt write_driver bl blb din wen vdd vss
* inout: bl blb
* in: din wen
* inout: vdd vss
XMinvn din_n din vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; din inverter
XMinvp din_n din vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; din inverter
XMenbl bl wen nbl vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; enable, bl side
XMdbl nbl din_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; pulls bl low for a 0
XMenblb blb wen nblb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; enable, blb side
XMdblb nblb din vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; pulls blb low for a 1
XCwen wen vss cparasitic C=0.5f ; 2.5 um of wen
XCdin din vss cparasitic C=1f ; din from the sequencer
.ends
