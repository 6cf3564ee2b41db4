* offset fixture: a calibration read at +-200 mV, then the searched read one cycle later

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
* Two cycles of the calibration read at 250 MHz: pre_b held high, both columns
* deselected, tg falling 0.2 ns before se, and se high for 2.0 ns and low for
* 2.0 ns, as in the read timing. The first se rises at 0.7 ns, the searched
* one at 4.7 ns, and se stays high to the end.
vpre pre_b 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vtg tg_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 3.0n 0 3.1n {vdd} 4.45n {vdd} 4.55n 0)
rtg tg_src tg {rsrc}
vse se_src 0 pwl(0 0 0.65n 0 0.75n {vdd} 2.65n {vdd} 2.75n 0 4.65n 0 4.75n {vdd})
rse se_src se {rsrc}

* TESTER
* vptbl and vptblb hold the previous read's levels, vtbl and vtblb the searched
* read's, all four set with alter, so that one mismatch draw serves every
* decision without a reset. The tester moves from one pair to the other after
* se has fallen, while tg is off.
vptbl tbl_previous 0 {vdd}
vptblb tblb_previous 0 {vdd}
vtbl tbl_searched 0 {vdd}
vtblb tblb_searched 0 {vdd}
vmove move 0 pwl(0 0 2.8n 0 2.9n 1)
btbl tbl_src 0 v = v(tbl_previous) + v(move) * (v(tbl_searched) - v(tbl_previous))
btblb tblb_src 0 v = v(tblb_previous) + v(move) * (v(tblb_searched) - v(tblb_previous))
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
* No initial condition: the previous read sets the output latch, and the
* amplifier enters the searched read as that read and 2.0 ns of reset left it.
