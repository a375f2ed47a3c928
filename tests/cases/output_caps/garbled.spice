* cut off in the middle of a device line
.subckt column bl blb sae sa_q sa_qb vdd vss
Cw0 sa_q sa_qb 1e-15
X0 sa_qb bl common vss sg13_lv_nmos ad=1p pd=
