v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_latch, typed out by xschem/mksch.py from xschem/src/output_latch.spice} 0 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=sa_q}
C {ipin.sym} -300 40 0 0 {name=p1 lab=sa_qb}
C {ipin.sym} -300 80 0 0 {name=p2 lab=sae}
C {ipin.sym} -300 120 0 0 {name=p3 lab=rst}
C {opin.sym} -300 160 0 0 {name=p4 lab=dout}
C {opin.sym} -300 200 0 0 {name=p5 lab=ready}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=sae}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=sae}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=restore_top}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {off while sae is low so that the wide inputs leak through a stack} 1020 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=set}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=sa_qb}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 sig_type=std_logic lab=restore_top}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {pmos inputs because the low amplifier output stops near 0.5 v, wide to trip early in the fall} 1440 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l16 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=sa_q}
C {lab_pin.sym} 1900 -30 0 1 {name=l18 sig_type=std_logic lab=restore_top}
C {lab_pin.sym} 1900 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l20 sig_type=std_logic lab=set}
C {lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2320 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {holds both nodes low through the common dip of the amplifier outputs} 2280 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=clear}
C {lab_pin.sym} 180 260 0 0 {name=l25 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 290 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l28 sig_type=std_logic lab=set}
C {lab_pin.sym} 600 260 0 0 {name=l29 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 640 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l32 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 260 0 0 {name=l33 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 1060 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l36 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1440 260 0 0 {name=l37 sig_type=std_logic lab=set}
C {lab_pin.sym} 1480 290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l40 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1860 260 0 0 {name=l41 sig_type=std_logic lab=state}
C {lab_pin.sym} 1900 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l44 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 2280 260 0 0 {name=l45 sig_type=std_logic lab=set}
C {lab_pin.sym} 2320 230 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 260 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l48 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 180 520 0 0 {name=l49 sig_type=std_logic lab=state}
C {lab_pin.sym} 220 490 0 1 {name=l50 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 220 520 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l52 sig_type=std_logic lab=state}
C {lab_pin.sym} 600 520 0 0 {name=l53 sig_type=std_logic lab=clear}
C {lab_pin.sym} 640 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l56 sig_type=std_logic lab=state}
C {lab_pin.sym} 1020 520 0 0 {name=l57 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l60 sig_type=std_logic lab=state}
C {lab_pin.sym} 1440 520 0 0 {name=l61 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1480 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l64 sig_type=std_logic lab=clear_top}
C {lab_pin.sym} 1860 520 0 0 {name=l65 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1900 490 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 520 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l68 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 2280 520 0 0 {name=l69 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2320 490 0 1 {name=l70 sig_type=std_logic lab=clear_top}
C {lab_pin.sym} 2320 520 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l72 sig_type=std_logic lab=state}
C {lab_pin.sym} 180 780 0 0 {name=l73 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 220 750 0 1 {name=l74 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 220 780 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l76 sig_type=std_logic lab=dout_pre}
C {lab_pin.sym} 600 780 0 0 {name=l77 sig_type=std_logic lab=state}
C {lab_pin.sym} 640 810 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l80 sig_type=std_logic lab=dout_pre}
C {lab_pin.sym} 1020 780 0 0 {name=l81 sig_type=std_logic lab=state}
C {lab_pin.sym} 1060 750 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 780 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l84 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1440 780 0 0 {name=l85 sig_type=std_logic lab=dout_pre}
C {lab_pin.sym} 1480 810 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 780 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 780 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l88 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1860 780 0 0 {name=l89 sig_type=std_logic lab=dout_pre}
C {lab_pin.sym} 1900 750 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 780 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l92 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 2280 780 0 0 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 2320 810 0 1 {name=l94 sig_type=std_logic lab=ready_set}
C {lab_pin.sym} 2320 780 0 1 {name=l95 sig_type=std_logic lab=vss}
T {taken from the latch state so that ready does not wait for the dout buffer} 2280 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l96 sig_type=std_logic lab=ready_set}
C {lab_pin.sym} 180 1040 0 0 {name=l97 sig_type=std_logic lab=state}
C {lab_pin.sym} 220 1070 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1040 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1040 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l100 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 600 1040 0 0 {name=l101 sig_type=std_logic lab=clear}
C {lab_pin.sym} 640 1070 0 1 {name=l102 sig_type=std_logic lab=ready_clear}
C {lab_pin.sym} 640 1040 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l104 sig_type=std_logic lab=ready_clear}
C {lab_pin.sym} 1020 1040 0 0 {name=l105 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1060 1070 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l108 sig_type=std_logic lab=ready_top}
C {lab_pin.sym} 1440 1040 0 0 {name=l109 sig_type=std_logic lab=set}
C {lab_pin.sym} 1480 1010 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1040 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1040 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l112 sig_type=std_logic lab=ready_top}
C {lab_pin.sym} 1860 1040 0 0 {name=l113 sig_type=std_logic lab=state}
C {lab_pin.sym} 1900 1010 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1040 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l116 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 2280 1040 0 0 {name=l117 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2320 1010 0 1 {name=l118 sig_type=std_logic lab=ready_top}
C {lab_pin.sym} 2320 1040 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l120 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 180 1300 0 0 {name=l121 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 220 1270 0 1 {name=l122 sig_type=std_logic lab=ready_top}
C {lab_pin.sym} 220 1300 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l124 sig_type=std_logic lab=ready}
C {lab_pin.sym} 600 1300 0 0 {name=l125 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 640 1330 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=l128 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1020 1300 0 0 {name=l129 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 1060 1270 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1300 0 1 {name=l131 sig_type=std_logic lab=vdd}
