* sense bench: se to data out and decision energy, 50 mV from bitline-like sources

.param tper=4n dv=0.05 rsrc=100

* SUPPLIES
* The amplifier has its own source so that its energy can be integrated alone.
vdd vdd 0 {vdd}
vsa vsa 0 {vdd}

* CLOCKS
vpre pre_src 0 pulse(0 {vdd} 0.95n 100p 100p 2.9n {tper})
rpre pre_src pre_b {rsrc}
vsel sel_src 0 pulse(0 {vdd} 1.05n 100p 100p 2.45n {tper})
rsel sel_src sel0 {rsrc}
vse se_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.45n {tper})
rse se_src se {rsrc}
vtg tg 0 0
vsel1 sel1 0 0

* CONFIGURATION WRITES
* cycles 0, 4, 6 and 8 write 00, 01, 10 and 11; cycle 3 is a spare SA1+SA2 read, so that
* the decisions of cycles 1 and 2 reset with no write in their energy windows
vcwl cwl_src 0 pwl(0 0 0.15n 0 0.25n {vdd} 0.85n {vdd} 0.95n 0
+ 16.15n 0 16.25n {vdd} 16.85n {vdd} 16.95n 0
+ 24.15n 0 24.25n {vdd} 24.85n {vdd} 24.95n 0
+ 32.15n 0 32.25n {vdd} 32.85n {vdd} 32.95n 0)
rcwl cwl_src cfg_wl {rsrc}
vq0 q0_src 0 pwl(0 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd})
vq0b q0b_src 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 24n 0 24.1n {vdd} 32n {vdd} 32.1n 0)
vq1 q1_src 0 pwl(0 0 24n 0 24.1n {vdd})
vq1b q1b_src 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
rq0 q0_src cfg_bl0 1k
rq0b q0b_src cfg_blb0 1k
rq1 q1_src cfg_bl1 1k
rq1b q1b_src cfg_blb1 1k

* BITLINE-LIKE SOURCES
* even cycles read -, odd cycles +, from cycle 0, which sets data out low; the low line settles 50 mV down
vbl bl_src 0 pwl(0 {vdd} 1.1n {vdd} 1.3n {vdd-dv} 3.7n {vdd-dv} 3.9n {vdd}
+ 9.1n {vdd} 9.3n {vdd-dv} 11.7n {vdd-dv} 11.9n {vdd}
+ 17.1n {vdd} 17.3n {vdd-dv} 19.7n {vdd-dv} 19.9n {vdd}
+ 25.1n {vdd} 25.3n {vdd-dv} 27.7n {vdd-dv} 27.9n {vdd}
+ 33.1n {vdd} 33.3n {vdd-dv} 35.7n {vdd-dv} 35.9n {vdd})
vblb blb_src 0 pwl(0 {vdd}
+ 5.1n {vdd} 5.3n {vdd-dv} 7.7n {vdd-dv} 7.9n {vdd}
+ 13.1n {vdd} 13.3n {vdd-dv} 15.7n {vdd-dv} 15.9n {vdd}
+ 21.1n {vdd} 21.3n {vdd-dv} 23.7n {vdd-dv} 23.9n {vdd}
+ 29.1n {vdd} 29.3n {vdd-dv} 31.7n {vdd-dv} 31.9n {vdd}
+ 37.1n {vdd} 37.3n {vdd-dv} 39.7n {vdd-dv} 39.9n {vdd})
* a bitline's cell and wire capacitance behind a cell-like source resistance
rbl bl_src bl0 2k
rblb blb_src blb0 2k
cbl bl0 0 10f
cblb blb0 0 10f

* READ PATH FROM THE MUX ON
xmux0 sel0 bl0 blb0 sbl sblb vdd 0 column_mux
xmux1 sel1 bl1 blb1 sbl sblb vdd 0 column_mux
xpre1 pre_b bl1 blb1 vdd precharge
xpre pre_b sbl sblb vdd precharge
xtg tg tbl tblb sbl sblb vdd 0 test_gate
vtbl tbl 0 {vdd}
vtblb tblb 0 {vdd}
xsa se sbl sblb outp outn cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 vsa 0 sense_amp
xlatch outn outp q qb vdd 0 sr_latch
xdrv qb dout vdd 0 out_driver
csbl sbl 0 3.6f
csblb sblb 0 3.6f
cq qb 0 1.2f

* FIXTURES
* Where these cells are listed, the sign-off tool supplies them and drops this copy.
.include ../build/bench/fixtures.spice

* DATA OUT LOAD
xload dout 0 0 vdd vdd dout_b sky130_fd_sc_hd__inv_2
cdout dout 0 10f


.control
tran 10p 40n
let vsupply = v(vdd)[0]
let half = vsupply / 2
let high = 0.9 * vsupply
let low = 0.1 * vsupply

* DELAY
* every measured cycle flips data out, + to 1 and - to 0: cycles 1 and 2 in SA1+SA2,
* then two cycles each in SA1-SA2, SA1 and SA2
meas tran d1 trig v(se) val=$&half rise=1 td=5n targ v(dout) val=$&high rise=1 td=5n
meas tran d2 trig v(se) val=$&half rise=1 td=9n targ v(dout) val=$&low fall=1 td=9n
meas tran d3 trig v(se) val=$&half rise=1 td=17n targ v(dout) val=$&low fall=1 td=17n
meas tran d4 trig v(se) val=$&half rise=1 td=21n targ v(dout) val=$&high rise=1 td=21n
meas tran d5 trig v(se) val=$&half rise=1 td=25n targ v(dout) val=$&low fall=1 td=25n
meas tran d6 trig v(se) val=$&half rise=1 td=29n targ v(dout) val=$&high rise=1 td=29n
meas tran d7 trig v(se) val=$&half rise=1 td=33n targ v(dout) val=$&low fall=1 td=33n
meas tran d8 trig v(se) val=$&half rise=1 td=37n targ v(dout) val=$&high rise=1 td=37n
foreach k 1 2 3 4 5 6 7 8
  let delay = d$k * 1e9
  echo "delay_ns = $&delay"
end

* EDGE SKEW
* rising against falling data out in the same configuration
let skew = abs(d1 - d2) * 1e9
echo "skew_ns = $&skew"
let skew = abs(d3 - d4) * 1e9
echo "skew_ns = $&skew"
let skew = abs(d5 - d6) * 1e9
echo "skew_ns = $&skew"
let skew = abs(d7 - d8) * 1e9
echo "skew_ns = $&skew"

* ENERGY
* both SA1+SA2 decisions, from se rising to just before the next one
meas tran q1 integ i(vsa) from=5.9n to=9.8n
meas tran q2 integ i(vsa) from=9.9n to=13.8n
let energy1 = -q1 * vsupply * 1e15
let energy2 = -q2 * vsupply * 1e15
echo "energy_fj = $&energy1"
echo "energy_fj = $&energy2"

* SA2 ALONE
* low shared node and amplifier current late in the decision, where a
* disabled SA1 could hold the node up
meas tran low_n find v(outn) at=39.4n
meas tran low_p find v(outp) at=35.4n
meas tran isa avg i(vsa) from=39n to=39.4n
let sa2_low = max(low_p, low_n) * 1e3
let sa2_current = -isa * 1e6
echo "sa2_low_node_mv = $&sa2_low"
echo "sa2_late_current_ua = $&sa2_current"
.endc

.end
