v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-ups long and narrow to keep
them weak: write margin 350 mV
at slow with the narrow access} -70 -220 0 0 0.2 0.2 {}
T {pull-downs four times
the access width for
read stability} -70 130 0 0 0.2 0.2 {}
T {access, minimum w and l:
0.8 of the 0.3 um device's
read current (narrow-width
effect), lower wordline load} -440 -200 0 0 0.2 0.2 {}
T {access, minimum w and l:
0.8 of the 0.3 um device's
read current (narrow-width
effect), lower wordline load} 280 -200 0 0 0.2 0.2 {}
T {every nmos stays at minimum length, because the lv nmos off-current rises with l here
(access device at ff, 70 C: 0.29 nA at 0.13 um, 0.66 nA at 0.18 um, 2.0 nA at 0.3 um)} -340 280 0 0 0.2 0.2 {}
N -320 -280 260 -280 {lab=wl}
N -260 -280 -260 -40 {lab=wl}
N 260 -280 260 -40 {lab=wl}
N -160 -240 130 -240 {lab=vdd}
N -120 -240 -120 -130 {lab=vdd}
N -130 -240 -130 -100 {lab=vdd}
N -130 -100 -120 -100 {lab=vdd}
N 120 -240 120 -130 {lab=vdd}
N 130 -240 130 -100 {lab=vdd}
N 120 -100 130 -100 {lab=vdd}
N -120 -70 -120 70 {lab=q}
N -80 -100 -80 100 {lab=qb}
N 80 -100 80 100 {lab=q}
N 120 -70 120 70 {lab=qb}
N -120 -30 80 -30 {lab=q}
N 120 30 -80 30 {lab=qb}
N -230 0 -120 0 {lab=q}
N 230 0 120 0 {lab=qb}
N -290 0 -340 0 {lab=bl}
N 290 0 340 0 {lab=blb}
N -260 0 -260 240 {lab=vss}
N 260 0 260 240 {lab=vss}
N -120 130 -120 240 {lab=vss}
N -130 100 -130 240 {lab=vss}
N -130 100 -120 100 {lab=vss}
N 120 130 120 240 {lab=vss}
N 130 100 130 240 {lab=vss}
N 120 100 130 100 {lab=vss}
N -340 240 260 240 {lab=vss}
C {iopin.sym} -340 0 0 1 {name=p0 lab=bl}
C {iopin.sym} 340 0 0 0 {name=p1 lab=blb}
C {ipin.sym} -320 -280 0 0 {name=p2 lab=wl}
C {iopin.sym} -160 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -340 240 0 1 {name=p4 lab=vss}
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
C {lab_wire.sym} -170 0 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_wire.sym} 190 0 0 0 {name=l2 sig_type=std_logic lab=qb}
