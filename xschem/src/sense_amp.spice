.subckt sense_amp bl blb sae sa_q sa_qb vdd vss
* in: bl blb sae
* out: sa_q sa_qb
* inout: vdd vss

* input pair
XM1 sa_qb bl common vss sg13_lv_nmos w=4u l=0.15u ; short for a higher threshold, wl of 0.6 um2 for the offset budget
XM2 sa_q blb common vss sg13_lv_nmos w=4u l=0.15u

* tail
XM5 common sae vss vss sg13_lv_nmos w=0.33u l=3u ; long so that its size sets i_ss near 15 ua

* cross-coupled load
XM3 sa_qb sa_q vdd vdd sg13_lv_pmos w=10u l=0.3u ; wide so that the pair stays saturated at fs with both bitlines at vdd
XM4 sa_q sa_qb vdd vdd sg13_lv_pmos w=10u l=0.3u

* reset
XM6 sa_qb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM7 sa_q sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
