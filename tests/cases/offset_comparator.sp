* Stand-in comparator with a known trip for each configuration, no kit needed

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* DECISION
* trips 12.3, -37.1, 5.2 and 150 mV for q1q0 = 00, 01, 10, 11
btrip trip 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? 0.150 : 0.0052) : (v(q0) > {vdd/2} ? -0.0371 : 0.0123)
rtrip trip 0 1meg
bdout dout 0 v = v(tbl) - v(tblb) > v(trip) ? {vdd} : 0
rload dout 0 100k
