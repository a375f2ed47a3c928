.subckt replica_column wl_en pch_n rbl rwl vdd vss

* replica wordline driver
xdriver vdd vdd wl_en rwl vdd vss wordline_driver

* replica cells discharge rbl
xreplica0 rbl rblb rwl vdd vss replica_cell
xreplica1 rbl rblb rwl vdd vss replica_cell
xreplica2 rbl rblb rwl vdd vss replica_cell
xreplica3 rbl rblb rwl vdd vss replica_cell
xreplica4 rbl rblb rwl vdd vss replica_cell
xreplica5 rbl rblb rwl vdd vss replica_cell
xreplica6 rbl rblb rwl vdd vss replica_cell
xreplica7 rbl rblb rwl vdd vss replica_cell

* row load on rwl: cells of fixed state whose access devices see no voltage, so no read current flows
xrowload0 vss vdd rwl vdd vss replica_cell
xrowload1 vss vdd rwl vdd vss replica_cell
xrowload2 vss vdd rwl vdd vss replica_cell
xrowload3 vss vdd rwl vdd vss replica_cell
xrowload4 vss vdd rwl vdd vss replica_cell
xrowload5 vss vdd rwl vdd vss replica_cell
xrowload6 vss vdd rwl vdd vss replica_cell
xrowload7 vss vdd rwl vdd vss replica_cell

* column load on rbl, wordlines held at vss; cells of fixed state, so no dummy sits metastable
xcolumnload0 rbl rblb vss vdd vss replica_cell
xcolumnload1 rbl rblb vss vdd vss replica_cell
xcolumnload2 rbl rblb vss vdd vss replica_cell
xcolumnload3 rbl rblb vss vdd vss replica_cell
xcolumnload4 rbl rblb vss vdd vss replica_cell
xcolumnload5 rbl rblb vss vdd vss replica_cell
xcolumnload6 rbl rblb vss vdd vss replica_cell
xcolumnload7 rbl rblb vss vdd vss replica_cell

* column periphery, sense and write disabled
xprecharge rbl rblb pch_n vdd precharge
xsense rbl rblb vss vss sense_q sense_qb vdd vss sense_amp
xwrite rbl rblb vss vss vdd vss write_driver
xcpch pch_n vss cparasitic c=0.5f
.ends
