* readpath: two columns, column mux, sense-line precharge, test gate, amplifier, latch and driver

.subckt readpath wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel1 tg tbl tblb se cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 dout vdd vdd_sa vss

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b bl0 blb0 vdd vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b bl1 blb1 vdd vss column
xmux0 sel0 bl0 blb0 sbl sblb vdd vss column_mux
xmux1 sel1 bl1 blb1 sbl sblb vdd vss column_mux

* SENSE LINES
* Their own precharge, so that a line left low by a write cannot share charge with the next read.
xpre pre_b sbl sblb vdd precharge
xtg tg tbl tblb sbl sblb vdd vss test_gate

* AMPLIFIER AND OUTPUT
* The amplifier has a supply pin of its own, so that its energy can be measured alone.
xsa se sbl sblb outp outn cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 vdd_sa vss sense_amp
xlatch outn outp q qb vdd vss sr_latch
xdrv qb dout vdd vss out_driver

* WIRE LOAD
* sense lines run about 30 um from the muxes past the test gate to the amplifier, 0.12 fF/um
csbl sbl vss 3.6f
csblb sblb vss 3.6f
* latch to driver, about 10 um
cq qb vss 1.2f

.ends
