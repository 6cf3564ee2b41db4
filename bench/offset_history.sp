* offset fixture with history: a calibration read at +-50 mV, then the searched step one cycle later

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
* Two steps of a 4 ns cycle. se is high for 1.45 ns in the previous read and low
* for 2.35 ns after it, as in the sense bench. From 4 ns on, tg and se repeat the
* one-step fixture, and se stays high to the end.
vpre pre_b 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vtg tg_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 2.4n 0 2.5n {vdd} 4.45n {vdd} 4.55n 0)
rtg tg_src tg {rsrc}
vse se_src 0 pwl(0 0 0.65n 0 0.75n {vdd} 2.2n {vdd} 2.3n 0 4.65n 0 4.75n {vdd})
rse se_src se {rsrc}

* TESTER
* vptbl and vptblb hold the previous read's levels, vtbl and vtblb the searched
* step's, all four set with alter. The tester moves from one pair to the other
* after se of the previous read has fallen, while tg is still off.
vptbl tbl_previous 0 {vdd}
vptblb tblb_previous 0 {vdd}
vtbl tbl_searched 0 {vdd}
vtblb tblb_searched 0 {vdd}
vmove move 0 pwl(0 0 2.3n 0 2.4n 1)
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
* amplifier enters the searched step as that read and its reset left it.
