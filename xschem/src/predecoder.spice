.subckt predecoder a0 a1 p0 p1 p2 p3 vdd vss
* in: a0 a1
* out: p0 p1 p2 p3
* inout: vdd vss

* complements
XMI0P a0_n a0 vdd vdd sg13_lv_pmos w=0.6u l=0.18u ; two nor inputs, long for leakage
XMI0N a0_n a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two nor inputs
XMI1P a1_n a1 vdd vdd sg13_lv_pmos w=0.6u l=0.18u ; two nor inputs, long for leakage
XMI1N a1_n a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two nor inputs

* p0 = nor(a0, a1)
XM0PA p0_x a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM0PB p0 a1 p0_x vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM0NA p0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical
XM0NB p0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical

* p1 = nor(a0_n, a1)
XM1PA p1_x a0_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM1PB p1 a1 p1_x vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM1NA p1 a0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical
XM1NB p1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical

* p2 = nor(a0, a1_n)
XM2PA p2_x a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM2PB p2 a1_n p2_x vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM2NA p2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical
XM2NB p2 a1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical

* p3 = nor(a0_n, a1_n)
XM3PA p3_x a0_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM3PB p3 a1_n p3_x vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair drives four nand3 inputs and the line
XM3NA p3 a0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical
XM3NB p3 a1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; falling edge is not critical

* predecoded lines along the 16 rows
XC0 p0 vss cparasitic C=6f ; about 32 um of metal2 along 16 rows
XC1 p1 vss cparasitic C=6f ; about 32 um of metal2 along 16 rows
XC2 p2 vss cparasitic C=6f ; about 32 um of metal2 along 16 rows
XC3 p3 vss cparasitic C=6f ; about 32 um of metal2 along 16 rows
.ends
