v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3, wl_en nearest the output
because it arrives last} -60 -400 0 0 0.2 0.2 {}
T {one input low
holds wl_n high} -250 -260 0 0 0.2 0.2 {}
T {ends the row quickly
when wl_en falls} 320 -260 0 0 0.2 0.2 {}
T {three in series pull
down the inverter input} 320 130 0 0 0.2 0.2 {}
T {32 access gates
and the row wire,
long for leakage} 700 -230 0 0 0.2 0.2 {}
T {strong pull-down so
the row falls before
precharge restarts} 700 250 0 0 0.2 0.2 {}
N -260 -300 590 -300 {lab=vdd}
N -60 -230 -60 -300 {lab=vdd}
N -60 -200 -50 -200 {lab=vdd}
N -50 -200 -50 -300 {lab=vdd}
N 80 -230 80 -300 {lab=vdd}
N 80 -200 90 -200 {lab=vdd}
N 90 -200 90 -300 {lab=vdd}
N 220 -230 220 -300 {lab=vdd}
N 220 -200 230 -200 {lab=vdd}
N 230 -200 230 -300 {lab=vdd}
N 580 -230 580 -300 {lab=vdd}
N 580 -200 590 -200 {lab=vdd}
N 590 -200 590 -300 {lab=vdd}
N -60 -170 -60 -120 {lab=wl_n}
N 80 -170 80 -120 {lab=wl_n}
N -60 -120 220 -120 {lab=wl_n}
N 220 -170 220 10 {lab=wl_n}
N 220 -120 540 -120 {lab=wl_n}
N 540 -200 540 280 {lab=wl_n}
N 220 70 220 130 {lab=wl_x}
N 220 190 220 250 {lab=wl_y}
N -260 220 -100 220 {lab=pa}
N -100 -200 -100 280 {lab=pa}
N -100 280 180 280 {lab=pa}
N -260 100 40 100 {lab=pb}
N 40 -200 40 160 {lab=pb}
N 40 160 180 160 {lab=pb}
N -260 -20 180 -20 {lab=wl_en}
N 180 -200 180 40 {lab=wl_en}
N 580 -170 580 250 {lab=wl}
N 580 40 660 40 {lab=wl}
N 220 310 220 400 {lab=vss}
N 220 40 230 40 {lab=vss}
N 220 160 230 160 {lab=vss}
N 220 280 230 280 {lab=vss}
N 230 40 230 400 {lab=vss}
N 580 310 580 400 {lab=vss}
N 580 280 590 280 {lab=vss}
N 590 280 590 400 {lab=vss}
N -260 400 590 400 {lab=vss}
C {ipin.sym} -260 220 0 0 {name=p0 lab=pa}
C {ipin.sym} -260 100 0 0 {name=p1 lab=pb}
C {ipin.sym} -260 -20 0 0 {name=p2 lab=wl_en}
C {opin.sym} 660 40 0 0 {name=p3 lab=wl}
C {iopin.sym} -260 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -260 400 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -200 0 0 {name=MPA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MPB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNE
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MWP
l=0.18u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=MWN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 400 -120 0 0 {name=l1 sig_type=std_logic lab=wl_n}
C {lab_wire.sym} 220 100 0 0 {name=l2 sig_type=std_logic lab=wl_x}
C {lab_wire.sym} 220 220 0 0 {name=l3 sig_type=std_logic lab=wl_y}
