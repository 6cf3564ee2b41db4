* Stand-in comparator whose trips move between the test condition and the corner, with
* the stand-in amplifier's parts added, which are zero without mismatch

.include "offset_signals.sp"

* CONFIGURATION, TESTER AND SUPPLY SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* TRIPS
* test_plus to test_sa2 hold at 1.8 V and 27 C, corner_plus to corner_sa2 anywhere
* else. The including file sets all eight, in volts.
btest test 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {test_sa2} : {test_sa1}) : (v(q0) > {vdd/2} ? {test_minus} : {test_plus})
bcorner corner 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {corner_sa2} : {corner_sa1}) : (v(q0) > {vdd/2} ? {corner_minus} : {corner_plus})
bparts parts 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? v(i2) + v(l2) + v(s) : v(i1) + v(l1)) : (v(q0) > {vdd/2} ? v(minus) : v(plus))
bplus plus 0 v = (0.75 + v(d)) * v(i1) + (0.25 - v(d)) * v(i2) + 0.44 * v(l1) + 0.38 * v(l2) + 0.05 * v(s)
bminus minus 0 v = (0.75 + v(d)) * v(i1) - (0.25 - v(d)) * v(i2) + 0.45 * v(l1) - 0.39 * v(l2)
btrip trip 0 v = v(parts) + (abs(v(vdd) - 1.8) < 1m && abs(temper - 27) < 0.5 ? v(test) : v(corner))
rtest test 0 1meg
rcorner corner 0 1meg
rtrip trip 0 1meg
rparts parts 0 1meg

* DECISION
bdecide decide 0 v = v(tbl) - v(tblb) > v(after) ? {vdd} : 0
rdecide decide 0 1meg
bdout dout 0 v = v(read)
rload dout 0 100k
