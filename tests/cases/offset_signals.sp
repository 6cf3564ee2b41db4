* The stand-in amplifier's parts as voltages, for the stand-in read paths. The
* including deck gives the decision as v(decide).

xsa aoutp aoutn vdd 0 sense_amp
vsupply vdd 0 {vdd}

* PARTS, V
* Each is half the difference of its followers, and the switches' a current
* difference over 1 kohm.
bl1 l1 0 v = 0.5 * (v(xsa.xsa1_xp) - v(xsa.xsa1_xn))
bl2 l2 0 v = 0.5 * (v(xsa.xsa2_xp) - v(xsa.xsa2_xn))
bs s 0 v = 1000 * (i(v.xsa.vinp2) - i(v.xsa.vinn2))
bi1 i1 0 v = 0.5 * (v(xsa.xsa1_dp) - v(xsa.xsa1_dn))
bi2 i2 0 v = 0.5 * (v(xsa.xsa2_dp) - v(xsa.xsa2_dn))
bd d 0 v = v(xsa.xsa1_t) - v(xsa.xsa2_t)

* TESTER SIDE
* The sense lines follow the tester lines, and the test gate's PMOS between them
* stay off.
bsbl sbl 0 v = v(tbl)
bsblb sblb 0 v = v(tblb)
vtgb tg_b 0 {vdd}
xtgp tbl tg_b sbl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xtgn sblb tg_b tblb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1

* PERIODIC READ
* The previous read decides on the vptbl and vptblb levels until the searched se
* at 4.7 ns. After a read of a 1 the trip is history_shift higher.
.param history_shift=0
vptbl ptbl 0 {vdd}
vptblb ptblb 0 {vdd}
vsearched searched 0 pwl(0 0 4.65n 0 4.75n 1)
bprevious previous 0 v = v(ptbl) - v(ptblb) > v(trip) ? 1 : 0
bafter after 0 v = v(trip) + {history_shift} * v(previous)
bread read 0 v = v(searched) > 0.5 ? v(decide) : {vdd} * v(previous)
rprevious previous 0 1meg
rafter after 0 1meg
rread read 0 1meg

* OUTPUTS
* The sensitivity run reads the decision from outp and outn.
boutp outp 0 v = v(read)
boutn outn 0 v = {vdd} - v(read)
