v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge, typed out by xschem/mksch.py from xschem/src/precharge.spice} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=bl}
C {iopin.sym} -300 40 0 0 {name=p1 lab=blb}
C {ipin.sym} -300 80 0 0 {name=p2 lab=pch_n}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mpbl l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=bl}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {precharge} 180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=Mpblb l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=blb}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {precharge} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Meq l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {equalizer} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1460 0 0 0 {name=Cpch model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l12 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {2.5 um of pch_n} 1440 50 0 0 0.18 0.18 {}
