v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge to vdd,
minimum l} -360 -120 0 0 0.2 0.2 {}
T {precharge to vdd,
minimum l} 180 -120 0 0 0.2 0.2 {}
T {equalizer, narrower
than the precharge pair} -60 160 0 0 0.2 0.2 {}
N -260 -200 120 -200 {lab=vdd}
N -120 -200 -120 -130 {lab=vdd}
N -110 -200 -110 -100 {lab=vdd}
N -120 -100 -110 -100 {lab=vdd}
N 120 -200 120 -130 {lab=vdd}
N 110 -200 110 -100 {lab=vdd}
N 120 -100 110 -100 {lab=vdd}
N 0 -200 0 40 {lab=vdd}
N -120 -70 -120 200 {lab=bl}
N -120 200 -180 200 {lab=bl}
N -120 40 -30 40 {lab=bl}
N 120 -70 120 200 {lab=blb}
N 120 200 180 200 {lab=blb}
N 30 40 120 40 {lab=blb}
N -260 140 160 140 {lab=pch_n}
N -160 -100 -160 140 {lab=pch_n}
N 160 -100 160 140 {lab=pch_n}
N 0 80 0 140 {lab=pch_n}
C {iopin.sym} -180 200 0 1 {name=p0 lab=bl}
C {iopin.sym} 180 200 0 0 {name=p1 lab=blb}
C {ipin.sym} -260 140 0 0 {name=p2 lab=pch_n}
C {iopin.sym} -260 -200 0 1 {name=p3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -100 0 0 {name=Mpbl
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 1 {name=Mpblb
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 1 1 {name=Meq
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
