* sa_q carries more than sa_qb: 3 fF of wire, an nmos source and a pmos source against
* 1.5 fF of wire and an nmos drain
.subckt column bl blb sae sa_q sa_qb vdd vss
X0 sa_qb bl common vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=1u l=0.13u
X1 common blb sa_q vss sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=1u l=0.13u
X2 vdd sa_qb sa_q vdd sg13_lv_pmos ad=1.5p pd=5u
+ as=2p ps=6u w=2u l=0.15u
X3 vss sae common vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=1u
Cw0 sa_q sa_qb 1e-15
Cw1 sa_q vss 2f
Cw2 sa_qb vdd 0.5f
Cw3 bl common 0.7f
.ends column
