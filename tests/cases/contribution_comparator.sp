* Stand-in amplifier for the contribution bench: its blocks hold devices in the kit's wrappers,
* and a behavioural comparator trips on their drain voltages

* CONFIGURATION AND TESTER SOURCES
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vptbl ptbl 0 {vdd}
vptblb ptblb 0 {vdd}
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}
bsbl sbl 0 v = v(tbl)
bsblb sblb 0 v = v(tblb)
vsupply vdd 0 {vdd}
vbias bias 0 0.6

* BLOCKS
.subckt sa_half inp inn vdd vss
rp vdd dp 20k
rn vdd dn 20k
XM2 dp inp vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2.4 nf=2 mult=1 m=1
XM3 dn inn vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2.4 nf=2 mult=1 m=1
.ends

.subckt swap_switch straight cross vdd vss
rs vdd ds 20k
rc vdd dc 20k
XM1 ds straight vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 mult=1 m=1
XM5 dc cross vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 mult=1 m=1
.ends

.subckt input_switch straight cross vdd vss
rs vdd ds 20k
rc vdd dc 20k
XM1 ds straight vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 mult=1 m=1
XM5 dc cross vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 mult=1 m=1
.ends

.subckt sense_amp bias vdd vss
xsa1 bias bias vdd vss sa_half
xsa2 bias bias vdd vss sa_half
xswin bias bias vdd vss input_switch
xswout bias bias vdd vss swap_switch
.ends

* q gates the second device, which is not part of the input stage
.subckt sr_latch s_b r_b vdd vss
rq q vss 20k
rqb vdd qb 20k
XM1 q s_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XM9 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 mult=1 m=1
.ends

xsa bias vdd 0 sense_amp
xlatch bias bias vdd 0 sr_latch

* DECISION
* SA1 alone sees only its own pair, SA2 alone also its straight switches
bsa1 sa1 0 v = 0.0052 + v(xsa.xsa1.dp) - v(xsa.xsa1.dn)
bsa2 sa2 0 v = -0.02 + v(xsa.xsa2.dp) - v(xsa.xsa2.dn) + 0.5 * (v(xsa.xswin.ds) - v(xsa.xswout.ds))
bplus plus 0 v = 0.0123 + 0.5 * (v(sa1) + v(sa2)) + 0.1 * (v(xlatch.q) - v(vdd))
bminus minus 0 v = -0.0371 + 0.5 * (v(xsa.xsa1.dp) - v(xsa.xsa1.dn) - v(xsa.xsa2.dp) + v(xsa.xsa2.dn)) + 0.5 * (v(xsa.xswin.dc) - v(xsa.xswout.dc))
btrip trip 0 v = v(q1) > {vdd/2} ? (v(q0) > {vdd/2} ? v(sa2) : v(sa1)) : (v(q0) > {vdd/2} ? v(minus) : v(plus))
* The previous read decides on its own levels until the searched se at 4.7 ns.
vsearched searched 0 pwl(0 0 4.65n 0 4.75n 1)
bdout dout 0 v = v(searched) > 0.5 ? (v(tbl) - v(tblb) > v(trip) ? {vdd} : 0) : (v(ptbl) - v(ptblb) > v(trip) ? {vdd} : 0)
rload dout 0 100k
