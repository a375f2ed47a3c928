v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp, typed out by xschem/mksch.py from xschem/src/sense_amp.spice} 0 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=bl}
C {ipin.sym} -300 40 0 0 {name=p1 lab=blb}
C {ipin.sym} -300 80 0 0 {name=p2 lab=sae}
C {opin.sym} -300 120 0 0 {name=p3 lab=sa_q}
C {opin.sym} -300 160 0 0 {name=p4 lab=sa_qb}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=sa_qb}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=common}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {minimum length for the highest threshold, wl of 0.6 um2 for the offset budget} 180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=sa_q}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=blb}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=common}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=common}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {sets i_ss near 15 ua with little gate charge to kick the common source up} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M3 l=0.3u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=sa_qb}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=sa_q}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {narrowest that keeps the pair saturated at fs, two fingers to halve the drain area} 1440 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M4 l=0.3u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l16 sig_type=std_logic lab=sa_q}
C {lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=sa_qb}
C {lab_pin.sym} 1900 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l20 sig_type=std_logic lab=sa_qb}
C {lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=sae}
C {lab_pin.sym} 2320 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l24 sig_type=std_logic lab=sa_q}
C {lab_pin.sym} 180 260 0 0 {name=l25 sig_type=std_logic lab=sae}
C {lab_pin.sym} 220 230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=vdd}
