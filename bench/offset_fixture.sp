* offset fixture: one calibration step as the timing generator runs it

.param rsrc=100 rtester=1k

* SUPPLY
vdd vdd 0 {vdd}

* CONFIGURATION
* The write word line is held on, so the cells follow q0 and q1 from the start.
vcwl cfg_wl 0 {vdd}
vq0 cfg_bl0 0 0
vq0b cfg_blb0 0 {vdd}
vq1 cfg_bl1 0 0
vq1b cfg_blb1 0 {vdd}

* TIMING GENERATOR
* precharge held off and both columns deselected for the whole step
vpre pre_b 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
* tg falls 0.2 ns before se, as in calibration
vtg tg_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0)
rtg tg_src tg {rsrc}
vse se_src 0 pwl(0 0 0.65n 0 0.75n {vdd})
rse se_src se {rsrc}

* TESTER
* The bench sets these and the configuration sources with alter, so that one
* mismatch draw serves every decision without a reset.
vtbl tbl_src 0 {vdd}
vtblb tblb_src 0 {vdd}
rtbl tbl_src tbl {rtester}
rtblb tblb_src tblb {rtester}

* SENSE LINES WITH THEIR LOADS
* bitlines lumped, their cells are off
xmux0 sel0 bl0 blb0 sbl sblb vdd 0 column_mux
xmux1 sel1 bl1 blb1 sbl sblb vdd 0 column_mux
cbl0 bl0 0 10f
cblb0 blb0 0 10f
cbl1 bl1 0 10f
cblb1 blb1 0 10f
xpre pre_b sbl sblb vdd precharge
xtg tg tbl tblb sbl sblb vdd 0 test_gate
csbl sbl 0 3.6f
csblb sblb 0 3.6f

* AMPLIFIER, LATCH AND DRIVER
xsa se sbl sblb outp outn cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 vdd 0 sense_amp
xlatch outn outp q qb vdd 0 sr_latch
xdrv qb dout vdd 0 out_driver
cq qb 0 1.2f
xload dout 0 0 vdd vdd dout_b sky130_fd_sc_hd__inv_2
cdout dout 0 10f

* LATCH STATE
* Data out starts low, as in the upward sweep before the trip. The bench sets
* prior to 1 to start it high, as after a read of a 1.
.param prior=0
.ic v(q)={prior*vdd}
