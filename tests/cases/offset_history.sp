* Stand-in comparator that remembers the previous read of its own transient

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vptbl ptbl 0 {vdd}
vptblb ptblb 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}

* TRIPS
* zero_plus to zero_sa2 are the trips after a 0, and shift_plus to shift_sa2 are
* added after a 1. The including file sets all eight, in volts.
bzero zero 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {zero_sa2} : {zero_sa1}) : (v(q0) > {vdd/2} ? {zero_minus} : {zero_plus})
bshift shift 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? {shift_sa2} : {shift_sa1}) : (v(q0) > {vdd/2} ? {shift_minus} : {shift_plus})
rzero zero 0 1meg
rshift shift 0 1meg

* TWO READS
* The previous read decides on its own levels until the searched se at 4.65 ns.
vsearched searched 0 pwl(0 0 4.6n 0 4.65n {vdd})
bprevious previous 0 v = v(ptbl) - v(ptblb) > v(zero) ? 1 : 0
bnext next 0 v = v(tbl) - v(tblb) > v(zero) + v(previous) * v(shift) ? 1 : 0
rprevious previous 0 1meg
rnext next 0 1meg
bdout dout 0 v = v(searched) > {vdd/2} ? {vdd} * v(next) : {vdd} * v(previous)
rload dout 0 100k
