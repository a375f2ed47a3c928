v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline_driver, typed out by xschem/mksch.py from xschem/src/wordline_driver.spice} 0 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=pa}
C {ipin.sym} -300 40 0 0 {name=p1 lab=pb}
C {ipin.sym} -300 80 0 0 {name=p2 lab=wl_en}
C {opin.sym} -300 120 0 0 {name=p3 lab=wl}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {one input low holds wl_n high} 180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {one input low holds wl_n high} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=wl_en}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {ends the row quickly when wl_en falls} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MNE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=wl_en}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=wl_x}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {three in series pull down the inverter input} 1440 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l16 sig_type=std_logic lab=wl_x}
C {lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1900 30 0 1 {name=l18 sig_type=std_logic lab=wl_y}
C {lab_pin.sym} 1900 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {three in series pull down the inverter input} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l20 sig_type=std_logic lab=wl_y}
C {lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2320 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {three in series pull down the inverter input} 2280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MWP l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l24 sig_type=std_logic lab=wl}
C {lab_pin.sym} 180 260 0 0 {name=l25 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 220 230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {32 access gates and the row wire, long for leakage} 180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MWN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l28 sig_type=std_logic lab=wl}
C {lab_pin.sym} 600 260 0 0 {name=l29 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 640 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l31 sig_type=std_logic lab=vss}
T {strong pull-down so the row falls before precharge restarts} 600 310 0 0 0.18 0.18 {}
