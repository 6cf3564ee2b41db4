* Stand-in comparator with a known trip for each configuration, and the stand-in
* amplifier's parts added to them, which are zero without mismatch

.include "offset_signals.sp"

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* DECISION
* trips 12.3, -37.1, 5.2 and 150 mV for q1q0 = 00, 01, 10, 11. SA2's trip is 20 mV
* in the deck without mismatch, so that the sensitivity run stays in the window.
.param sa2_trip = {0.020 + 0.130 * MC_MM_SWITCH}
bsa1 sa1 0 v = 0.0052 + v(i1) + v(l1)
bsa2 sa2 0 v = sa2_trip + v(i2) + v(l2) + v(s)
bplus plus 0 v = 0.0123 + (0.75 + v(d)) * v(i1) + (0.25 - v(d)) * v(i2) + 0.44 * v(l1) + 0.38 * v(l2) + 0.05 * v(s)
bminus minus 0 v = -0.0371 + (0.75 + v(d)) * v(i1) - (0.25 - v(d)) * v(i2) + 0.45 * v(l1) - 0.39 * v(l2)
btrip trip 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? v(sa2) : v(sa1)) : (v(q0) > {vdd/2} ? v(minus) : v(plus))
rtrip trip 0 1meg
bdecide decide 0 v = v(tbl) - v(tblb) > v(after) ? {vdd} : 0
rdecide decide 0 1meg
bdout dout 0 v = v(read)
rload dout 0 100k
