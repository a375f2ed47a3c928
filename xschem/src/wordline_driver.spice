.subckt wordline_driver pa pb wl_en wl vdd vss
* in: pa pb wl_en
* out: wl
* inout: vdd vss

* nand3, wl_en nearest the output because it arrives last
XMPA wl_n pa vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; one input low holds wl_n high
XMPB wl_n pb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; one input low holds wl_n high
XMPE wl_n wl_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; ends the row quickly when wl_en falls
XMNE wl_n wl_en wl_x vss sg13_lv_nmos w=0.8u l=0.13u ; three in series pull down the inverter input
XMNB wl_x pb wl_y vss sg13_lv_nmos w=0.8u l=0.13u ; three in series pull down the inverter input
XMNA wl_y pa vss vss sg13_lv_nmos w=0.8u l=0.13u ; three in series pull down the inverter input

* wordline inverter
XMWP wl wl_n vdd vdd sg13_lv_pmos w=2.4u l=0.18u ; 32 access gates and the row wire, long for leakage
XMWN wl wl_n vss vss sg13_lv_nmos w=1.2u l=0.13u ; strong pull-down so the row falls before precharge restarts
.ends
