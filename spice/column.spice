* column: 16 bit cells, precharge and equaliser, bitline wire load

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b bl blb vdd vss

* CELLS
xcell0 wl0 bl blb vdd vss bitcell
xcell1 wl1 bl blb vdd vss bitcell
xcell2 wl2 bl blb vdd vss bitcell
xcell3 wl3 bl blb vdd vss bitcell
xcell4 wl4 bl blb vdd vss bitcell
xcell5 wl5 bl blb vdd vss bitcell
xcell6 wl6 bl blb vdd vss bitcell
xcell7 wl7 bl blb vdd vss bitcell
xcell8 wl8 bl blb vdd vss bitcell
xcell9 wl9 bl blb vdd vss bitcell
xcell10 wl10 bl blb vdd vss bitcell
xcell11 wl11 bl blb vdd vss bitcell
xcell12 wl12 bl blb vdd vss bitcell
xcell13 wl13 bl blb vdd vss bitcell
xcell14 wl14 bl blb vdd vss bitcell
xcell15 wl15 bl blb vdd vss bitcell

* PRECHARGE
xpre pre_b bl blb vdd precharge

* WIRE LOAD
* 16 cells at a 2.4 um pitch plus 10 um to the mux, about 48 um of metal 1
* at 0.12 fF/um with fringe and coupling to the neighbouring line
cbl bl vss 6f
cblb blb vss 6f

.ends
