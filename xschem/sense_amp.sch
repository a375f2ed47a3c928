v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load, 0.15 um since shorter raises |vtp|;
the narrowest that holds loop gain and headroom
at fs and 0 C, since its gate and overlap
are most of c_out; two fingers} -70 -220 0 0 0.2 0.2 {}
T {reset to vdd
while sae is low} -445 -60 0 0 0.2 0.2 {}
T {reset to vdd
while sae is low} 350 -60 0 0 0.2 0.2 {}
T {input pair, minimum l for
the highest threshold, w l of
0.6 um2 for the offset budget;
four narrow fingers add about
20 mV to vth,n for headroom} -400 125 0 0 0.2 0.2 {}
T {tail, sets i_ss near 16 uA at tt,
the least that keeps steering at
99% at sf and 70 C; more current
costs headroom at fs} 130 190 0 0 0.2 0.2 {}
T {tail switch, minimum size; tail_en
from the output latch cuts i_ss once
this column has decided} 130 290 0 0 0.2 0.2 {}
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
N -110 100 -110 380 {lab=vss}
N 120 100 110 100 {lab=vss}
N 110 100 110 380 {lab=vss}
N 0 240 0 270 {lab=tail}
N 0 330 0 380 {lab=vss}
N 0 300 10 300 {lab=vss}
N -500 300 -40 300 {lab=tail_en}
N 0 210 10 210 {lab=vss}
N 10 210 10 300 {lab=vss}
N 10 300 10 380 {lab=vss}
N -500 380 110 380 {lab=vss}
C {ipin.sym} -220 100 0 0 {name=p0 lab=bl}
C {ipin.sym} 220 100 0 1 {name=p1 lab=blb}
C {ipin.sym} -500 210 0 0 {name=p2 lab=sae}
C {ipin.sym} -500 300 0 0 {name=p3 lab=tail_en}
C {opin.sym} 220 20 0 0 {name=p4 lab=sa_q}
C {opin.sym} -220 20 0 1 {name=p5 lab=sa_qb}
C {iopin.sym} -360 -240 0 1 {name=p6 lab=vdd}
C {iopin.sym} -500 380 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 100 0 0 {name=M1
l=0.13u
w=4.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 1 {name=M2
l=0.13u
w=4.6u
ng=4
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
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=M3
l=0.15u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M4
l=0.15u
w=6u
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
C {lab_wire.sym} 0 255 0 0 {name=l2 sig_type=std_logic lab=tail}
