.subckt replica_cell bl blb wl vdd vss
* inout: bl blb
* in: wl
* inout: vdd vss
* the bitcell with qb tied to vdd, so q reads 0 through the same access and pull-down
XMpd0 q vdd vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ; pull-down, holds q at 0
XMpd1 vdd q vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ; pull-down
XMax0 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; access
XMax1 blb wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; access
XMpu0 q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; pull-up
XMpu1 vdd q vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; pull-up
XCbl bl vss cparasitic C=0.5f ; 2 um of bitline
XCblb blb vss cparasitic C=0.5f ; 2 um of bitline
XCwl wl vss cparasitic C=0.5f ; 2.5 um of wordline
.ends
