* two registered bits behind an and gate, beside a transistor subcircuit that is not read

.subckt inverter a y vdd vss
m1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
m2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inverter

.subckt tiny clk rst_n d<0> d<1> q0 q1 high vdd vss
* data path
x1 both d<0> d<1> vdd vss sg13g2_and2_1
xff0 q0 clk both rst_n vdd vss sg13g2_dfrbpq_1 ; first bit
xff1 q1 clk
+ d<1> rst_n vdd vss sg13g2_dfrbpq_1
xtie high vdd vss sg13g2_tiehi
xspare spare vss vdd vss sg13g2_inv_1
.ends tiny
