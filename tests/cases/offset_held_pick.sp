* Stand-in comparator whose trips move between the test condition and the corner

* CONFIGURATION, TESTER AND SUPPLY SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}
vsupply supply 0 {vdd}

* TRIPS
* test_plus to test_sa2 hold at 1.8 V and 27 C, corner_plus to corner_sa2 anywhere
* else. The including file sets all eight, in volts.
btest test 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {test_sa2} : {test_sa1}) : (v(q0) > {vdd/2} ? {test_minus} : {test_plus})
bcorner corner 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {corner_sa2} : {corner_sa1}) : (v(q0) > {vdd/2} ? {corner_minus} : {corner_plus})
btrip trip 0 v = abs(v(supply) - 1.8) < 1m && abs(temper - 27) < 0.5 ? v(test) : v(corner)
rtest test 0 1meg
rcorner corner 0 1meg
rtrip trip 0 1meg

* DECISION
bdout dout 0 v = v(tbl) - v(tblb) > v(trip) ? {vdd} : 0
rload dout 0 100k
