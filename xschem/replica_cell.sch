v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-ups as in the
bit cell} -40 -200 0 0 0.2 0.2 {}
T {pull-downs as in the
bit cell, Mpd0 holds q at 0} -70 140 0 0 0.2 0.2 {}
T {access as in
the bit cell} -350 -170 0 0 0.2 0.2 {}
T {access as in
the bit cell} 280 -170 0 0 0.2 0.2 {}
T {wordline wire of a cell,
as extracted from the drawn column} -560 -140 0 0 0.2 0.2 {}
T {bitline wire of a cell,
as extracted} -410 120 0 0 0.2 0.2 {}
T {bitline wire of a cell,
as extracted} 340 120 0 0 0.2 0.2 {}
T {the bit cell with qb tied to vdd, so q reads 0 through the same access and pull-down} -340 280 0 0 0.2 0.2 {}
N -460 -280 260 -280 {lab=wl}
N -260 -280 -260 -40 {lab=wl}
N 260 -280 260 -40 {lab=wl}
N -420 -280 -420 -230 {lab=wl}
N -160 -240 130 -240 {lab=vdd}
N -120 -240 -120 -130 {lab=vdd}
N -130 -240 -130 -100 {lab=vdd}
N -130 -100 -120 -100 {lab=vdd}
N 120 -240 120 -130 {lab=vdd}
N 130 -240 130 -100 {lab=vdd}
N 120 -100 130 -100 {lab=vdd}
N -80 -100 -60 -100 {lab=vdd}
N -60 -100 -60 -240 {lab=vdd}
N -80 -100 -80 100 {lab=vdd}
N 120 -70 120 70 {lab=vdd}
N 120 30 -80 30 {lab=vdd}
N 230 0 120 0 {lab=vdd}
N -120 -70 -120 70 {lab=q}
N 80 -100 80 100 {lab=q}
N -120 -30 80 -30 {lab=q}
N -230 0 -120 0 {lab=q}
N -290 0 -360 0 {lab=bl}
N -320 0 -320 50 {lab=bl}
N 290 0 360 0 {lab=blb}
N 320 0 320 50 {lab=blb}
N -260 0 -260 240 {lab=vss}
N 260 0 260 240 {lab=vss}
N -120 130 -120 240 {lab=vss}
N -130 100 -130 240 {lab=vss}
N -130 100 -120 100 {lab=vss}
N 120 130 120 240 {lab=vss}
N 130 100 130 240 {lab=vss}
N 120 100 130 100 {lab=vss}
N -420 -170 -420 240 {lab=vss}
N -320 110 -320 240 {lab=vss}
N 320 110 320 240 {lab=vss}
N -460 240 320 240 {lab=vss}
C {iopin.sym} -360 0 0 1 {name=p0 lab=bl}
C {iopin.sym} 360 0 0 0 {name=p1 lab=blb}
C {ipin.sym} -460 -280 0 0 {name=p2 lab=wl}
C {iopin.sym} -160 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -460 240 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=Mpd0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mpd1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -20 3 1 {name=Max0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 1 0 {name=Max1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=Mpu0
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mpu1
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -320 80 0 1 {name=Cbl model=cparasitic C=0.4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 80 0 0 {name=Cblb model=cparasitic C=0.4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 -200 0 1 {name=Cwl model=cparasitic C=1.35f spiceprefix=X}
C {lab_wire.sym} -170 0 0 0 {name=l1 sig_type=std_logic lab=q}
