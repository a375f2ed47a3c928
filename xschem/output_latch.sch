v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sae inverter at the kit's minimum,
one in every latch: a shared sae_n
would be a line of about 55 fF from
the timing control, more than the 16
small inverters and their sae_n switch} -1800 -260 0 0 0.2 0.2 {}
T {M35 is off while sae is low so that
the inputs leak through a stack} -850 -410 0 0 0.2 0.2 {}
T {M3, M4 are pmos because the low amplifier output
stops near 0.5 V; 0.75 um, since a wider input
trips hardly sooner and loads the amplifier output more} -850 -340 0 0 0.2 0.2 {}
T {M5, M6 hold both
nodes low through the
common dip of the
amplifier outputs} -1100 -110 0 0 0.2 0.2 {}
T {M7, M8 pull set and clear low while sae is low} -1400 370 0 0 0.2 0.2 {}
T {set side nor2, series
pmos twice the nmos} -400 -420 0 0 0.2 0.2 {}
T {clear side nor3 with rst, series
pmos three times the nmos} -20 -420 0 0 0.2 0.2 {}
T {dout inverter driven from state_n,
one gate after the latch; half the first
build's, since its gate slowed state_n
as much as its width sped dout} 440 370 0 0 0.2 0.2 {}
T {ready is taken from the latch state so that it does not wait
for the dout buffer, series pmos twice the nmos; its output
tail_en cuts the amplifier's tail once the latch holds the decision} 880 370 0 0 0.2 0.2 {}
T {CTE, about 5 um of metal2
to the amplifier's tail switch} 1360 250 0 0 0.2 0.2 {}
T {ready inverter, into one nand4
input of the completion} 1400 370 0 0 0.2 0.2 {}
N -1580 220 -1570 220 {lab=vss}
N -1570 220 -1570 340 {lab=vss}
N -1580 250 -1580 340 {lab=vss}
N -1580 -60 -1570 -60 {lab=vdd}
N -1570 -60 -1570 -440 {lab=vdd}
N -1580 -90 -1580 -440 {lab=vdd}
N -1620 -60 -1620 220 {lab=sae}
N -1680 80 -1620 80 {lab=sae}
N -1580 -30 -1580 190 {lab=sae_n}
N -1580 80 -1520 80 {lab=sae_n}
N -980 -300 -970 -300 {lab=vdd}
N -970 -300 -970 -440 {lab=vdd}
N -980 -330 -980 -440 {lab=vdd}
N -1120 -180 -1110 -180 {lab=vdd}
N -1110 -180 -1110 -440 {lab=vdd}
N -880 -180 -870 -180 {lab=vdd}
N -870 -180 -870 -440 {lab=vdd}
N -1120 220 -1130 220 {lab=vss}
N -1130 220 -1130 340 {lab=vss}
N -1120 250 -1120 340 {lab=vss}
N -880 220 -870 220 {lab=vss}
N -870 220 -870 340 {lab=vss}
N -880 250 -880 340 {lab=vss}
N -1320 220 -1310 220 {lab=vss}
N -1310 220 -1310 340 {lab=vss}
N -1320 250 -1320 340 {lab=vss}
N -700 220 -710 220 {lab=vss}
N -710 220 -710 340 {lab=vss}
N -700 250 -700 340 {lab=vss}
N -1020 -300 -1040 -300 {lab=sae_n}
N -1040 -300 -1040 -380 {lab=sae_n}
N -980 -270 -980 -240 {lab=restore_top}
N -1120 -240 -880 -240 {lab=restore_top}
N -1120 -210 -1120 -240 {lab=restore_top}
N -880 -210 -880 -240 {lab=restore_top}
N -1220 -180 -1160 -180 {lab=sa_qb}
N -980 -180 -920 -180 {lab=sa_q}
N -1120 -150 -1120 190 {lab=set}
N -880 -150 -880 190 {lab=clear}
N -880 120 -1080 120 {lab=clear}
N -1080 120 -1080 220 {lab=clear}
N -1120 150 -920 150 {lab=set}
N -920 150 -920 220 {lab=set}
N -1320 190 -1320 150 {lab=set}
N -1320 150 -1120 150 {lab=set}
N -700 190 -700 120 {lab=clear}
N -700 120 -880 120 {lab=clear}
N -1400 220 -1360 220 {lab=sae_n}
N -660 220 -630 220 {lab=sae_n}
N -380 220 -370 220 {lab=vss}
N -370 220 -370 340 {lab=vss}
N -380 250 -380 340 {lab=vss}
N -220 220 -210 220 {lab=vss}
N -210 220 -210 340 {lab=vss}
N -220 250 -220 340 {lab=vss}
N -220 -300 -210 -300 {lab=vdd}
N -210 -300 -210 -440 {lab=vdd}
N -220 -330 -220 -440 {lab=vdd}
N -220 -180 -210 -180 {lab=vdd}
N -210 -180 -210 -300 {lab=vdd}
N -220 -270 -220 -210 {lab=set_mid}
N -220 -150 -220 190 {lab=state_n}
N -380 190 -380 150 {lab=state_n}
N -380 150 -220 150 {lab=state_n}
N -260 -300 -420 -300 {lab=set}
N -420 -300 -420 220 {lab=set}
N -260 -180 -260 220 {lab=state}
N 20 220 30 220 {lab=vss}
N 30 220 30 340 {lab=vss}
N 20 250 20 340 {lab=vss}
N 140 220 150 220 {lab=vss}
N 150 220 150 340 {lab=vss}
N 140 250 140 340 {lab=vss}
N 260 220 270 220 {lab=vss}
N 270 220 270 340 {lab=vss}
N 260 250 260 340 {lab=vss}
N 260 -300 270 -300 {lab=vdd}
N 270 -300 270 -440 {lab=vdd}
N 260 -330 260 -440 {lab=vdd}
N 260 -60 270 -60 {lab=vdd}
N 270 -60 270 -300 {lab=vdd}
N 260 -180 270 -180 {lab=vdd}
N 260 -270 260 -210 {lab=clear_top}
N 260 -150 260 -90 {lab=clear_mid}
N 260 -30 260 190 {lab=state}
N 20 190 20 150 {lab=state}
N 20 150 260 150 {lab=state}
N 140 190 140 150 {lab=state}
N 220 -300 -20 -300 {lab=clear}
N -20 -300 -20 220 {lab=clear}
N 40 -180 220 -180 {lab=rst}
N 100 -180 100 220 {lab=rst}
N 220 -60 220 220 {lab=state_n}
N 640 220 650 220 {lab=vss}
N 650 220 650 340 {lab=vss}
N 640 250 640 340 {lab=vss}
N 640 -60 650 -60 {lab=vdd}
N 650 -60 650 -440 {lab=vdd}
N 640 -90 640 -440 {lab=vdd}
N 540 40 600 40 {lab=state_n}
N 600 -60 600 220 {lab=state_n}
N 640 -30 640 190 {lab=dout}
N 640 40 720 40 {lab=dout}
N 980 -300 990 -300 {lab=vdd}
N 990 -300 990 -440 {lab=vdd}
N 980 -330 980 -440 {lab=vdd}
N 1220 -300 1210 -300 {lab=vdd}
N 1210 -300 1210 -440 {lab=vdd}
N 1220 -330 1220 -440 {lab=vdd}
N 980 220 990 220 {lab=vss}
N 990 220 990 340 {lab=vss}
N 980 250 980 340 {lab=vss}
N 1220 220 1210 220 {lab=vss}
N 1210 220 1210 340 {lab=vss}
N 1220 250 1220 340 {lab=vss}
N 1460 220 1470 220 {lab=vss}
N 1470 220 1470 340 {lab=vss}
N 1460 250 1460 340 {lab=vss}
N 1460 -60 1470 -60 {lab=vdd}
N 1470 -60 1470 -440 {lab=vdd}
N 1460 -90 1460 -440 {lab=vdd}
N 980 -160 990 -160 {lab=vdd}
N 990 -160 990 -300 {lab=vdd}
N 1220 -160 1210 -160 {lab=vdd}
N 1210 -160 1210 -300 {lab=vdd}
N 980 100 990 100 {lab=vss}
N 990 100 990 220 {lab=vss}
N 1220 100 1210 100 {lab=vss}
N 1210 100 1210 220 {lab=vss}
N 980 -270 980 -190 {lab=ready_top}
N 1220 -270 1220 -190 {lab=ready_top}
N 980 -240 1220 -240 {lab=ready_top}
N 980 -130 980 -100 {lab=tail_en}
N 980 -100 1220 -100 {lab=tail_en}
N 1220 -100 1220 -130 {lab=tail_en}
N 980 -100 980 70 {lab=tail_en}
N 1220 -100 1220 70 {lab=tail_en}
N 980 130 980 190 {lab=ready_set}
N 1220 130 1220 190 {lab=ready_clear}
N 1220 40 1340 40 {lab=tail_en}
N 1340 40 1420 40 {lab=tail_en}
N 1340 40 1340 150 {lab=tail_en}
N 1340 150 1340 250 {lab=tail_en}
N 1340 310 1340 340 {lab=vss}
N 1420 -60 1420 220 {lab=tail_en}
N 1460 -30 1460 190 {lab=ready}
N 1460 40 1520 40 {lab=ready}
N 940 -300 900 -300 {lab=set}
N 940 -160 900 -160 {lab=clear}
N 940 100 900 100 {lab=set}
N 940 220 900 220 {lab=state}
N 1260 -300 1300 -300 {lab=state}
N 1260 -160 1300 -160 {lab=state_n}
N 1260 100 1300 100 {lab=clear}
N 1260 220 1300 220 {lab=state_n}
N -1700 -440 1470 -440 {lab=vdd}
N -1700 340 1470 340 {lab=vss}
C {ipin.sym} -980 -180 0 0 {name=p0 lab=sa_q}
C {ipin.sym} -1220 -180 0 0 {name=p1 lab=sa_qb}
C {ipin.sym} -1680 80 0 0 {name=p2 lab=sae}
C {ipin.sym} 40 -180 0 0 {name=p3 lab=rst}
C {opin.sym} 720 40 0 0 {name=p4 lab=dout}
C {opin.sym} 1520 40 0 0 {name=p5 lab=ready}
C {opin.sym} 1340 150 0 0 {name=p6 lab=tail_en}
C {iopin.sym} -1700 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1700 340 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 220 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -60 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=M35
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -180 0 0 {name=M3
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -180 0 0 {name=M4
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 220 0 1 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 220 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 220 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 220 0 1 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 220 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 220 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -300 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -180 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=M15
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M16
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -180 0 0 {name=M17
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M18
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -60 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=M25
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 1 {name=M27
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 1 {name=M28
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 1 {name=M30
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=M31
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -160 0 1 {name=M32
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=M33
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -60 0 0 {name=M34
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1520 80 0 1 {name=l1 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} -1040 -380 0 0 {name=l2 sig_type=std_logic lab=sae_n}
C {lab_wire.sym} -900 -240 0 0 {name=l3 sig_type=std_logic lab=restore_top}
C {lab_pin.sym} -1400 220 0 0 {name=l4 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} -630 220 0 1 {name=l5 sig_type=std_logic lab=sae_n}
C {lab_wire.sym} -1120 40 0 0 {name=l6 sig_type=std_logic lab=set}
C {lab_wire.sym} -880 40 0 0 {name=l7 sig_type=std_logic lab=clear}
C {lab_wire.sym} -220 -240 0 0 {name=l8 sig_type=std_logic lab=set_mid}
C {lab_wire.sym} -420 40 0 0 {name=l9 sig_type=std_logic lab=set}
C {lab_wire.sym} -260 40 0 0 {name=l10 sig_type=std_logic lab=state}
C {lab_wire.sym} -220 0 0 0 {name=l11 sig_type=std_logic lab=state_n}
C {lab_wire.sym} 260 -240 0 0 {name=l12 sig_type=std_logic lab=clear_top}
C {lab_wire.sym} 260 -120 0 0 {name=l13 sig_type=std_logic lab=clear_mid}
C {lab_wire.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=clear}
C {lab_wire.sym} 220 40 0 0 {name=l15 sig_type=std_logic lab=state_n}
C {lab_wire.sym} 260 40 0 0 {name=l17 sig_type=std_logic lab=state}
C {lab_wire.sym} 540 40 0 0 {name=l16 sig_type=std_logic lab=state_n}
C {lab_wire.sym} 1100 -240 0 0 {name=l18 sig_type=std_logic lab=ready_top}
C {lab_wire.sym} 980 160 0 0 {name=l19 sig_type=std_logic lab=ready_set}
C {lab_wire.sym} 1220 160 0 0 {name=l20 sig_type=std_logic lab=ready_clear}
C {lab_wire.sym} 1380 40 0 0 {name=l21 sig_type=std_logic lab=tail_en}
C {lab_pin.sym} 900 -300 0 0 {name=l22 sig_type=std_logic lab=set}
C {lab_pin.sym} 900 -160 0 0 {name=l23 sig_type=std_logic lab=clear}
C {lab_pin.sym} 900 100 0 0 {name=l24 sig_type=std_logic lab=set}
C {lab_pin.sym} 900 220 0 0 {name=l25 sig_type=std_logic lab=state}
C {lab_pin.sym} 1300 -300 0 1 {name=l26 sig_type=std_logic lab=state}
C {lab_pin.sym} 1300 -160 0 1 {name=l27 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1300 100 0 1 {name=l28 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1300 220 0 1 {name=l29 sig_type=std_logic lab=state_n}
C {sg13g2_pr/cap_cpara.sym} 1340 280 0 0 {name=CTE model=cparasitic C=1f spiceprefix=X}
