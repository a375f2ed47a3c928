.subckt bitcell bl blb wl vdd vss
* inout: bl blb
* in: wl
* inout: vdd vss
* every nmos stays at minimum length, because the lv nmos off-current rises with l here
* (about 3x from 0.13 to 0.2 um at ff, 70 C); the pull-up is long to keep it weak and tight
XMpd0 q qb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ; pull-down
XMpd1 qb q vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ; pull-down
XMax0 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; access
XMax1 blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; access
XMpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; pull-up
XMpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; pull-up
XCbl bl vss cparasitic C=0.5f ; 2 um of bitline
XCblb blb vss cparasitic C=0.5f ; 2 um of bitline
XCwl wl vss cparasitic C=0.5f ; 2.5 um of wordline
.ends
