.subckt output_latch sa_q sa_qb sae rst dout ready vdd vss
* in: sa_q sa_qb sae rst
* out: dout ready
* inout: vdd vss

* sae inverter
XM1 sae_n sae vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2 sae_n sae vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* restoring stage
XM35 restore_top sae_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; off while sae is low so that the wide inputs leak through a stack
XM3 set sa_qb restore_top vdd sg13_lv_pmos w=3u l=0.13u ; pmos inputs because the low amplifier output stops near 0.5 v, wide to trip early in the fall
XM4 clear sa_q restore_top vdd sg13_lv_pmos w=3u l=0.13u
XM5 set clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds both nodes low through the common dip of the amplifier outputs
XM6 clear set vss vss sg13_lv_nmos w=0.3u l=0.13u
XM7 set sae_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XM8 clear sae_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* set side nor2
XM9 state_n set vss vss sg13_lv_nmos w=0.3u l=0.13u
XM10 state_n state vss vss sg13_lv_nmos w=0.3u l=0.13u
XM11 set_mid set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM12 state_n state set_mid vdd sg13_lv_pmos w=0.6u l=0.13u

* clear side nor3 with rst
XM13 state clear vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 state rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XM15 state state_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XM16 clear_top clear vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XM17 clear_mid rst clear_top vdd sg13_lv_pmos w=0.9u l=0.13u
XM18 state state_n clear_mid vdd sg13_lv_pmos w=0.9u l=0.13u

* dout buffer
XM19 dout_pre state vss vss sg13_lv_nmos w=0.3u l=0.13u
XM20 dout_pre state vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM21 dout dout_pre vss vss sg13_lv_nmos w=0.6u l=0.13u
XM22 dout dout_pre vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ready
XM25 ready_n set ready_set vss sg13_lv_nmos w=0.3u l=0.13u ; taken from the latch state so that ready does not wait for the dout buffer
XM26 ready_set state vss vss sg13_lv_nmos w=0.3u l=0.13u
XM27 ready_n clear ready_clear vss sg13_lv_nmos w=0.3u l=0.13u
XM28 ready_clear state_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XM29 ready_top set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM30 ready_top state vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM31 ready_n clear ready_top vdd sg13_lv_pmos w=0.6u l=0.13u
XM32 ready_n state_n ready_top vdd sg13_lv_pmos w=0.6u l=0.13u
XM33 ready ready_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XM34 ready ready_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
