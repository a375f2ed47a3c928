bitcell read butterfly
.param vdd=1.2
.csparam supply={vdd}

xcell bl blb wl vdd vss bitcell
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* the loop is broken by forcing one storage node through 1 mohm while the other
* stays free behind 1 teraohm; one instance keeps both halves in the same mismatch sample
vforce force 0 0
rq force xcell.q 1e-3
rqb force xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
dc vforce 0 $&supply 2m
wrdata butterfly_q.data v(xcell.q) v(xcell.qb)
alter rq 1e12
alter rqb 1e-3
dc vforce 0 $&supply 2m
wrdata butterfly_qb.data v(xcell.q) v(xcell.qb)
.endc
.end
