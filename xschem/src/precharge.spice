.subckt precharge bl blb pch_n vdd
* inout: bl blb
* in: pch_n
* inout: vdd
XMpbl bl pch_n vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ; precharge
XMpblb blb pch_n vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ; precharge
XMeq bl pch_n blb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; equalizer
XCpch pch_n vdd cparasitic C=0.5f ; 2.5 um of pch_n
.ends
