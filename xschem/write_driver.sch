v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {din inverter,
drives one gate} -480 -70 0 0 0.2 0.2 {}
T {enable, bl side} -150 -170 0 0 0.2 0.2 {}
T {pulls bl low for a 0} -170 30 0 0 0.2 0.2 {}
T {enable, blb side} 300 -170 0 0 0.2 0.2 {}
T {pulls blb low for a 1} 300 40 0 0 0.2 0.2 {}
N -400 -240 180 -240 {lab=wen}
N -20 -240 -20 -120 {lab=wen}
N 180 -240 180 -120 {lab=wen}
N -400 -200 -230 -200 {lab=vdd}
N -240 -200 -240 -130 {lab=vdd}
N -230 -200 -230 -100 {lab=vdd}
N -240 -100 -230 -100 {lab=vdd}
N -400 0 -280 0 {lab=din}
N -280 -100 -280 100 {lab=din}
N -320 0 -320 260 {lab=din}
N -320 260 160 260 {lab=din}
N 160 260 160 0 {lab=din}
N 160 0 180 0 {lab=din}
N -240 -70 -240 70 {lab=din_n}
N -240 0 -20 0 {lab=din_n}
N 20 -150 20 -300 {lab=bl}
N 20 -300 60 -300 {lab=bl}
N 220 -150 220 -300 {lab=blb}
N 220 -300 260 -300 {lab=blb}
N 20 -90 20 -30 {lab=nbl}
N 220 -90 220 -30 {lab=nblb}
N -240 130 -240 200 {lab=vss}
N -230 100 -230 200 {lab=vss}
N -240 100 -230 100 {lab=vss}
N 20 30 20 200 {lab=vss}
N 30 -120 30 200 {lab=vss}
N 20 -120 30 -120 {lab=vss}
N 20 0 30 0 {lab=vss}
N 220 30 220 200 {lab=vss}
N 230 -120 230 200 {lab=vss}
N 220 -120 230 -120 {lab=vss}
N 220 0 230 0 {lab=vss}
N -240 200 320 200 {lab=vss}
C {iopin.sym} 60 -300 0 0 {name=p0 lab=bl}
C {iopin.sym} 260 -300 0 0 {name=p1 lab=blb}
C {ipin.sym} -400 0 0 0 {name=p2 lab=din}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=wen}
C {iopin.sym} -400 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 320 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=Minvn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -100 0 0 {name=Minvp
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=Menbl
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdbl
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Menblb
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mdblb
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=din_n}
C {lab_wire.sym} 20 -60 0 0 {name=l2 sig_type=std_logic lab=nbl}
C {lab_wire.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=nblb}
