* Stand-in read path whose trips follow the model, with known part weights and share
* slope, on the stand-in amplifier

.include "offset_signals.sp"
.param c1=5.2m c2=20m

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* TRIPS
* Shares 0.75 and 0.25, as the stand-in bias point gives, moved by d, and each
* part's weights scaled with its sub-unit's share.
bsa1 sa1 0 v = c1 + v(i1) + v(l1)
bsa2 sa2 0 v = c2 + v(i2) + v(l2) + v(s)
bplus plus 0 v = (0.75 + v(d)) * (c1 + v(i1) + 0.44 / 0.75 * v(l1)) + (0.25 - v(d)) * (c2 + v(i2) + (0.38 * v(l2) + 0.05 * v(s)) / 0.25)
bminus minus 0 v = (0.75 + v(d)) * (c1 + v(i1) + 0.45 / 0.75 * v(l1)) - (0.25 - v(d)) * (c2 + v(i2) + 0.39 / 0.25 * v(l2))
btrip trip 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? v(sa2) : v(sa1)) : (v(q0) > {vdd/2} ? v(minus) : v(plus))
rtrip trip 0 1meg

* DECISION
bdecide decide 0 v = v(tbl) - v(tblb) > v(after) ? {vdd} : 0
rdecide decide 0 1meg
bdout dout 0 v = v(read)
rload dout 0 100k
