v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements, each drives two nor inputs;
pmos long for leakage} 160 -520 0 0 0.2 0.2 {}
T {one nor2 for each line; the series pmos drive four nand3 inputs and the line,
the nmos stay small because the falling edge is not critical} 640 -520 0 0 0.2 0.2 {}
T {C0 to C3, the predecoded lines along
the 16 rows, about 32 um of metal2 each} 2200 -520 0 0 0.2 0.2 {}
N 0 -400 2700 -400 {lab=vdd}
N 0 100 2700 100 {lab=vss}
N 220 -330 220 -400 {lab=vdd}
N 220 -300 230 -300 {lab=vdd}
N 230 -300 230 -400 {lab=vdd}
N 220 -270 220 -30 {lab=a0_n}
N 220 30 220 100 {lab=vss}
N 220 0 230 0 {lab=vss}
N 230 0 230 100 {lab=vss}
N 180 -300 180 0 {lab=a0}
N 180 0 180 180 {lab=a0}
N 220 -150 340 -150 {lab=a0_n}
N 340 -150 340 260 {lab=a0_n}
N 420 -330 420 -400 {lab=vdd}
N 420 -300 430 -300 {lab=vdd}
N 430 -300 430 -400 {lab=vdd}
N 420 -270 420 -30 {lab=a1_n}
N 420 30 420 100 {lab=vss}
N 420 0 430 0 {lab=vss}
N 430 0 430 100 {lab=vss}
N 380 -300 380 0 {lab=a1}
N 380 0 380 220 {lab=a1}
N 420 -150 540 -150 {lab=a1_n}
N 540 -150 540 300 {lab=a1_n}
N 0 180 1760 180 {lab=a0}
N 0 220 1400 220 {lab=a1}
N 340 260 2320 260 {lab=a0_n}
N 540 300 2520 300 {lab=a1_n}
N 720 -330 720 -400 {lab=vdd}
N 720 -300 730 -300 {lab=vdd}
N 720 -180 730 -180 {lab=vdd}
N 730 -180 730 -400 {lab=vdd}
N 720 -270 720 -210 {lab=p0_x}
N 720 -150 720 -30 {lab=p0}
N 880 -30 880 -80 {lab=p0}
N 720 -80 1100 -80 {lab=p0}
N 1020 -80 1020 10 {lab=p0}
N 720 30 720 100 {lab=vss}
N 720 0 730 0 {lab=vss}
N 730 0 730 100 {lab=vss}
N 880 30 880 100 {lab=vss}
N 880 0 890 0 {lab=vss}
N 890 0 890 100 {lab=vss}
N 1020 70 1020 100 {lab=vss}
N 640 -300 680 -300 {lab=a0}
N 640 -300 640 180 {lab=a0}
N 640 0 680 0 {lab=a0}
N 600 -180 680 -180 {lab=a1}
N 600 -180 600 220 {lab=a1}
N 840 0 840 220 {lab=a1}
N 1280 -330 1280 -400 {lab=vdd}
N 1280 -300 1290 -300 {lab=vdd}
N 1280 -180 1290 -180 {lab=vdd}
N 1290 -180 1290 -400 {lab=vdd}
N 1280 -270 1280 -210 {lab=p1_x}
N 1280 -150 1280 -30 {lab=p1}
N 1440 -30 1440 -80 {lab=p1}
N 1280 -80 1660 -80 {lab=p1}
N 1580 -80 1580 10 {lab=p1}
N 1280 30 1280 100 {lab=vss}
N 1280 0 1290 0 {lab=vss}
N 1290 0 1290 100 {lab=vss}
N 1440 30 1440 100 {lab=vss}
N 1440 0 1450 0 {lab=vss}
N 1450 0 1450 100 {lab=vss}
N 1580 70 1580 100 {lab=vss}
N 1200 -300 1240 -300 {lab=a0_n}
N 1200 -300 1200 260 {lab=a0_n}
N 1200 0 1240 0 {lab=a0_n}
N 1160 -180 1240 -180 {lab=a1}
N 1160 -180 1160 220 {lab=a1}
N 1400 0 1400 220 {lab=a1}
N 1840 -330 1840 -400 {lab=vdd}
N 1840 -300 1850 -300 {lab=vdd}
N 1840 -180 1850 -180 {lab=vdd}
N 1850 -180 1850 -400 {lab=vdd}
N 1840 -270 1840 -210 {lab=p2_x}
N 1840 -150 1840 -30 {lab=p2}
N 2000 -30 2000 -80 {lab=p2}
N 1840 -80 2220 -80 {lab=p2}
N 2140 -80 2140 10 {lab=p2}
N 1840 30 1840 100 {lab=vss}
N 1840 0 1850 0 {lab=vss}
N 1850 0 1850 100 {lab=vss}
N 2000 30 2000 100 {lab=vss}
N 2000 0 2010 0 {lab=vss}
N 2010 0 2010 100 {lab=vss}
N 2140 70 2140 100 {lab=vss}
N 1760 -300 1800 -300 {lab=a0}
N 1760 -300 1760 180 {lab=a0}
N 1760 0 1800 0 {lab=a0}
N 1720 -180 1800 -180 {lab=a1_n}
N 1720 -180 1720 300 {lab=a1_n}
N 1960 0 1960 300 {lab=a1_n}
N 2400 -330 2400 -400 {lab=vdd}
N 2400 -300 2410 -300 {lab=vdd}
N 2400 -180 2410 -180 {lab=vdd}
N 2410 -180 2410 -400 {lab=vdd}
N 2400 -270 2400 -210 {lab=p3_x}
N 2400 -150 2400 -30 {lab=p3}
N 2560 -30 2560 -80 {lab=p3}
N 2400 -80 2780 -80 {lab=p3}
N 2700 -80 2700 10 {lab=p3}
N 2400 30 2400 100 {lab=vss}
N 2400 0 2410 0 {lab=vss}
N 2410 0 2410 100 {lab=vss}
N 2560 30 2560 100 {lab=vss}
N 2560 0 2570 0 {lab=vss}
N 2570 0 2570 100 {lab=vss}
N 2700 70 2700 100 {lab=vss}
N 2320 -300 2360 -300 {lab=a0_n}
N 2320 -300 2320 260 {lab=a0_n}
N 2320 0 2360 0 {lab=a0_n}
N 2280 -180 2360 -180 {lab=a1_n}
N 2280 -180 2280 300 {lab=a1_n}
N 2520 0 2520 300 {lab=a1_n}
C {ipin.sym} 0 180 0 0 {name=p0 lab=a0}
C {ipin.sym} 0 220 0 0 {name=p1 lab=a1}
C {opin.sym} 1100 -80 0 0 {name=p2 lab=p0}
C {opin.sym} 1660 -80 0 0 {name=p3 lab=p1}
C {opin.sym} 2220 -80 0 0 {name=p4 lab=p2}
C {opin.sym} 2780 -80 0 0 {name=p5 lab=p3}
C {iopin.sym} 0 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI0P
l=0.18u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MI1P
l=0.18u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M0PA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=M0PB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M0NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M0NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1020 40 0 0 {name=C0 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=M1PA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=M1PB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M1NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=M1NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1580 40 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -300 0 0 {name=M2PA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -180 0 0 {name=M2PB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M2NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M2NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2140 40 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=M3PA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -180 0 0 {name=M3PB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=M3NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 0 0 0 {name=M3NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2700 40 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_wire.sym} 900 260 0 0 {name=l1 sig_type=std_logic lab=a0_n}
C {lab_wire.sym} 960 300 0 0 {name=l2 sig_type=std_logic lab=a1_n}
C {lab_wire.sym} 720 -240 0 0 {name=l3 sig_type=std_logic lab=p0_x}
C {lab_wire.sym} 1280 -240 0 0 {name=l4 sig_type=std_logic lab=p1_x}
C {lab_wire.sym} 1840 -240 0 0 {name=l5 sig_type=std_logic lab=p2_x}
C {lab_wire.sym} 2400 -240 0 0 {name=l6 sig_type=std_logic lab=p3_x}
