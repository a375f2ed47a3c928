.subckt sense_amp bl blb sae sa_q sa_qb vdd vss
* in: bl blb sae
* out: sa_q sa_qb
* inout: vdd vss

* input pair
XM1 sa_qb bl common vss sg13_lv_nmos w=4.6u l=0.13u ; minimum length for the highest threshold, wl of 0.6 um2 for the offset budget
XM2 sa_q blb common vss sg13_lv_nmos w=4.6u l=0.13u

* tail
XM5 common sae vss vss sg13_lv_nmos w=0.15u l=1.3u ; sets i_ss near 15 ua with little gate charge to kick the common source up

* cross-coupled load
XM3 sa_qb sa_q vdd vdd sg13_lv_pmos w=7u l=0.3u ng=2 ; narrowest that keeps the pair saturated at fs, two fingers to halve the drain area
XM4 sa_q sa_qb vdd vdd sg13_lv_pmos w=7u l=0.3u ng=2

* reset
XM6 sa_qb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM7 sa_q sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
