v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load, short and wide: keeps the pair
saturated at fs and 0 C with a loop
gain near 2 and half the gate area
of a 0.3 um load; two fingers} -70 -220 0 0 0.2 0.2 {}
T {reset to vdd
while sae is low} -445 -60 0 0 0.2 0.2 {}
T {reset to vdd
while sae is low} 350 -60 0 0 0.2 0.2 {}
T {input pair, minimum l for
the highest threshold, w l of
0.6 um2 for the offset budget} -380 125 0 0 0.2 0.2 {}
T {tail, sets i_ss near 18 uA at tt;
more current slews the outputs
faster but costs headroom at fs} 130 190 0 0 0.2 0.2 {}
N -360 -240 340 -240 {lab=vdd}
N -340 -240 -340 -130 {lab=vdd}
N -330 -240 -330 -100 {lab=vdd}
N -340 -100 -330 -100 {lab=vdd}
N -120 -240 -120 -130 {lab=vdd}
N -130 -240 -130 -100 {lab=vdd}
N -120 -100 -130 -100 {lab=vdd}
N 120 -240 120 -130 {lab=vdd}
N 130 -240 130 -100 {lab=vdd}
N 120 -100 130 -100 {lab=vdd}
N 340 -240 340 -130 {lab=vdd}
N 330 -240 330 -100 {lab=vdd}
N 340 -100 330 -100 {lab=vdd}
N -120 -70 -120 70 {lab=sa_qb}
N -340 -70 -340 -20 {lab=sa_qb}
N -340 -20 -120 -20 {lab=sa_qb}
N -120 -20 80 -20 {lab=sa_qb}
N 80 -100 80 -20 {lab=sa_qb}
N -120 20 -220 20 {lab=sa_qb}
N 120 -70 120 70 {lab=sa_q}
N 340 -70 340 -40 {lab=sa_q}
N 340 -40 120 -40 {lab=sa_q}
N 120 -40 -80 -40 {lab=sa_q}
N -80 -100 -80 -40 {lab=sa_q}
N 120 20 220 20 {lab=sa_q}
N -220 100 -160 100 {lab=bl}
N 220 100 160 100 {lab=blb}
N -120 130 -120 160 {lab=common}
N 120 130 120 160 {lab=common}
N -120 160 120 160 {lab=common}
N 0 180 0 160 {lab=common}
N -500 210 -40 210 {lab=sae}
N -460 210 -460 -290 {lab=sae}
N -460 -290 420 -290 {lab=sae}
N 420 -290 420 -100 {lab=sae}
N 420 -100 380 -100 {lab=sae}
N -460 -100 -380 -100 {lab=sae}
N -120 100 -110 100 {lab=vss}
N -110 100 -110 300 {lab=vss}
N 120 100 110 100 {lab=vss}
N 110 100 110 300 {lab=vss}
N 0 240 0 300 {lab=vss}
N 0 210 10 210 {lab=vss}
N 10 210 10 300 {lab=vss}
N -500 300 110 300 {lab=vss}
C {ipin.sym} -220 100 0 0 {name=p0 lab=bl}
C {ipin.sym} 220 100 0 1 {name=p1 lab=blb}
C {ipin.sym} -500 210 0 0 {name=p2 lab=sae}
C {opin.sym} 220 20 0 0 {name=p3 lab=sa_q}
C {opin.sym} -220 20 0 1 {name=p4 lab=sa_qb}
C {iopin.sym} -360 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -500 300 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 100 0 0 {name=M1
l=0.13u
w=4.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 1 {name=M2
l=0.13u
w=4.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 210 0 0 {name=M5
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=M3
l=0.15u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M4
l=0.15u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -100 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 1 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} -60 160 0 0 {name=l1 sig_type=std_logic lab=common}
