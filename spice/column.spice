* one bit of every word: 16 cells on a bitline pair with its periphery
* three supplies, joined in the array, split by the energy and standby benches
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din sae tail_en sa_q sa_qb vdd_cell vdd_pch vdd_sa vss
xprecharge bl blb pch_n vdd_pch precharge
xcell0 bl blb wl0 vdd_cell vss bitcell
xcell1 bl blb wl1 vdd_cell vss bitcell
xcell2 bl blb wl2 vdd_cell vss bitcell
xcell3 bl blb wl3 vdd_cell vss bitcell
xcell4 bl blb wl4 vdd_cell vss bitcell
xcell5 bl blb wl5 vdd_cell vss bitcell
xcell6 bl blb wl6 vdd_cell vss bitcell
xcell7 bl blb wl7 vdd_cell vss bitcell
xcell8 bl blb wl8 vdd_cell vss bitcell
xcell9 bl blb wl9 vdd_cell vss bitcell
xcell10 bl blb wl10 vdd_cell vss bitcell
xcell11 bl blb wl11 vdd_cell vss bitcell
xcell12 bl blb wl12 vdd_cell vss bitcell
xcell13 bl blb wl13 vdd_cell vss bitcell
xcell14 bl blb wl14 vdd_cell vss bitcell
xcell15 bl blb wl15 vdd_cell vss bitcell
xwrite bl blb din wen vdd_sa vss write_driver
xsense bl blb sae tail_en sa_q sa_qb vdd_sa vss sense_amp
.ends column
