* Stand-in comparator whose trips move by a known step when data out starts high

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* LATCH STATE
* Held on a capacitor for the whole transient. The bench sets prior to 1.
.param prior=0
cq q 0 1p
rq q 0 1g
.ic v(q)={prior*vdd}

* DECISION
* trips 12.3, -37.1, 5.2 and -20 mV for q1q0 = 00, 01, 10, 11 after a 0, and
* 0.7 mV higher in SA1+SA2 and 1.1 mV lower in SA1 after a 1
bshift shift 0 v = v(q) / {vdd} * (v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? 0 : -0.0011) : (v(q0) > {vdd/2} ? 0 : 0.0007))
btrip trip 0 v = v(shift) + (v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? -0.020 : 0.0052) : (v(q0) > {vdd/2} ? -0.0371 : 0.0123))
rshift shift 0 1meg
rtrip trip 0 1meg
bdout dout 0 v = v(tbl) - v(tblb) > v(trip) ? {vdd} : 0
rload dout 0 100k
