v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predecoder, typed out by xschem/mksch.py from xschem/src/predecoder.spice} 0 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=a0}
C {ipin.sym} -300 40 0 0 {name=p1 lab=a1}
C {opin.sym} -300 80 0 0 {name=p2 lab=p0}
C {opin.sym} -300 120 0 0 {name=p3 lab=p1}
C {opin.sym} -300 160 0 0 {name=p4 lab=p2}
C {opin.sym} -300 200 0 0 {name=p5 lab=p3}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI0P l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=a0}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {two nor inputs, long for leakage} 180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=a0}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {two nor inputs} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MI1P l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {two nor inputs, long for leakage} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {two nor inputs} 1440 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M0PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l16 sig_type=std_logic lab=p0_x}
C {lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1900 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M0PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l20 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2320 -30 0 1 {name=l22 sig_type=std_logic lab=p0_x}
C {lab_pin.sym} 2320 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 2280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M0NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=p0}
C {lab_pin.sym} 180 260 0 0 {name=l25 sig_type=std_logic lab=a0}
C {lab_pin.sym} 220 290 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=vss}
T {falling edge is not critical} 180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M0NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l28 sig_type=std_logic lab=p0}
C {lab_pin.sym} 600 260 0 0 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 640 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l31 sig_type=std_logic lab=vss}
T {falling edge is not critical} 600 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M1PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l32 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 1020 260 0 0 {name=l33 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 1060 230 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 1020 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=M1PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l36 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1440 260 0 0 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 230 0 1 {name=l38 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 1480 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 1440 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l40 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1860 260 0 0 {name=l41 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 1900 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l43 sig_type=std_logic lab=vss}
T {falling edge is not critical} 1860 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=M1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l44 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2280 260 0 0 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2320 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l47 sig_type=std_logic lab=vss}
T {falling edge is not critical} 2280 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M2PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l48 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 180 520 0 0 {name=l49 sig_type=std_logic lab=a0}
C {lab_pin.sym} 220 490 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 520 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 180 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M2PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l52 sig_type=std_logic lab=p2}
C {lab_pin.sym} 600 520 0 0 {name=l53 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 640 490 0 1 {name=l54 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 640 520 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 600 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M2NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l56 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 520 0 0 {name=l57 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1060 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l59 sig_type=std_logic lab=vss}
T {falling edge is not critical} 1020 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=M2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l60 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1440 520 0 0 {name=l61 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 1480 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l63 sig_type=std_logic lab=vss}
T {falling edge is not critical} 1440 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M3PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l64 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1860 520 0 0 {name=l65 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 1900 490 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 520 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 1860 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=M3PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l68 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2280 520 0 0 {name=l69 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 2320 490 0 1 {name=l70 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 2320 520 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {series pair drives four nand3 inputs and the line} 2280 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M3NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l72 sig_type=std_logic lab=p3}
C {lab_pin.sym} 180 780 0 0 {name=l73 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 220 810 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l75 sig_type=std_logic lab=vss}
T {falling edge is not critical} 180 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=M3NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l76 sig_type=std_logic lab=p3}
C {lab_pin.sym} 600 780 0 0 {name=l77 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 640 810 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l79 sig_type=std_logic lab=vss}
T {falling edge is not critical} 600 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=C0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l80 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1040 810 0 0 {name=l81 sig_type=std_logic lab=vss}
T {about 32 um of metal2 along 16 rows} 1020 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1460 780 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 810 0 0 {name=l83 sig_type=std_logic lab=vss}
T {about 32 um of metal2 along 16 rows} 1440 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1880 780 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1880 750 0 0 {name=l84 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1880 810 0 0 {name=l85 sig_type=std_logic lab=vss}
T {about 32 um of metal2 along 16 rows} 1860 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2300 780 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2300 750 0 0 {name=l86 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2300 810 0 0 {name=l87 sig_type=std_logic lab=vss}
T {about 32 um of metal2 along 16 rows} 2280 830 0 0 0.18 0.18 {}
