v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver, typed out by xschem/mksch.py from xschem/src/write_driver.spice} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=bl}
C {iopin.sym} -300 40 0 0 {name=p1 lab=blb}
C {ipin.sym} -300 80 0 0 {name=p2 lab=din}
C {ipin.sym} -300 120 0 0 {name=p3 lab=wen}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minvn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=din_n}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=din}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {din inverter} 180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=Minvp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=din_n}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=din}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {din inverter} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Menbl l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=wen}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {enable, bl side} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=Mdbl l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=din_n}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {pulls bl low for a 0} 1440 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=Menblb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l16 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=wen}
C {lab_pin.sym} 1900 30 0 1 {name=l18 sig_type=std_logic lab=nblb}
C {lab_pin.sym} 1900 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {enable, blb side} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=Mdblb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l20 sig_type=std_logic lab=nblb}
C {lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=din}
C {lab_pin.sym} 2320 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {pulls blb low for a 1} 2280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=Cwen model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l24 sig_type=std_logic lab=wen}
C {lab_pin.sym} 200 290 0 0 {name=l25 sig_type=std_logic lab=vss}
T {2.5 um of wen} 180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 620 260 0 0 {name=Cdin model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=din}
C {lab_pin.sym} 620 290 0 0 {name=l27 sig_type=std_logic lab=vss}
T {din from the sequencer} 600 310 0 0 0.18 0.18 {}
