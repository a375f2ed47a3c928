kit gate capacitance per um of width, with overlap, for the lumped loads of the benches
.param vdd=1.2
.csparam supply={vdd}

* each gate switched across the supply in 100 ps, drain, source and body at the rail that
* turns the device on, as a load's gate sees it in a read
vvdd vdd 0 {vdd}
vn_short gn_short 0 pwl(0 0 1n 0 1.1n {vdd})
vn_long gn_long 0 pwl(0 0 1n 0 1.1n {vdd})
vp_short gp_short 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vp_long gp_long 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xn_short 0 gn_short 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn_long 0 gn_long 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xp_short vdd gp_short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xp_long vdd gp_long vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
save i(vn_short) i(vn_long) i(vp_short) i(vp_long)
tran 1p 3n
meas tran q_n_short integ i(vn_short) from=0.5n to=3n
meas tran q_n_long integ i(vn_long) from=0.5n to=3n
meas tran q_p_short integ i(vp_short) from=0.5n to=3n
meas tran q_p_long integ i(vp_long) from=0.5n to=3n

* per um of width at l = 0.13 um, and split into channel area and overlap from the two lengths
let nmos_ff_per_um = -1e15 * q_n_short / (2 * supply)
let pmos_ff_per_um = 1e15 * q_p_short / (2 * supply)
let nmos_area_ff_per_um2 = -1e15 * (q_n_long - q_n_short) / (2 * supply * 0.87)
let pmos_area_ff_per_um2 = 1e15 * (q_p_long - q_p_short) / (2 * supply * 0.87)
let nmos_overlap_ff_per_um = nmos_ff_per_um - 0.13 * nmos_area_ff_per_um2
let pmos_overlap_ff_per_um = pmos_ff_per_um - 0.13 * pmos_area_ff_per_um2
print nmos_ff_per_um pmos_ff_per_um nmos_area_ff_per_um2 pmos_area_ff_per_um2 nmos_overlap_ff_per_um pmos_overlap_ff_per_um
.endc
.end
