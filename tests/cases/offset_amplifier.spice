* Stand-in amplifier for the offset bench: each device the bench finds and steps is a
* source follower on a 10 uA sink, a current into a held node or a current into a
* follower, so that a signal follows its delvto, and none decides

.subckt sense_amp outp outn vdd vss

* HELD NODES
voutp outp vss 1.2
voutn outn vss 1.2
voutp2 outp2 vss 1.2
voutn2 outn2 vss 1.2
vsbl sbl vss 1.8
vsblb sblb vss 1.8
vstraight_b straight_b vss 0
ven en vss 1.2
vfeed1 xsa1_feed vss 1.8
vfeed2 xsa2_feed vss 1.8
voff off vss 1.8

* LATCH NMOS
* drain and source either way round, as in the extraction
XM1 outn outp xsa1_xp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM2 xsa1_xn outn outp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM3 outn2 outp2 xsa2_xp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM4 xsa2_xn outn2 outp2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
i1 xsa1_xp vss 10u
i2 xsa1_xn vss 10u
i3 xsa2_xp vss 10u
i4 xsa2_xn vss 10u

* STRAIGHT INPUT SWITCHES
* Their currents into held nodes, so that SA2's input pair does not follow them
XM5 inp2 straight_b sbl vdd sky130_fd_pr__pfet_01v8 l=4 w=1
XM6 sblb straight_b inn2 vdd sky130_fd_pr__pfet_01v8 l=4 w=1
vinp2 inp2 vss 1.0
vinn2 inn2 vss 1.0

* INPUT PAIRS AND TAILS
* Each pair shares its feed node with its tail device, which finds the tail. SA2's
* pair has its bulk on its sources, so that it follows inp2 and inn2 one to one.
XM7 xsa1_feed sbl xsa1_dp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM8 xsa1_dn sblb xsa1_feed vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM9 xsa1_feed en xsa1_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM10 xsa2_feed inp2 xsa2_dp xsa2_dp sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM11 xsa2_dn inn2 xsa2_feed xsa2_dn sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM12 xsa2_feed en xsa2_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
i7 xsa1_dp vss 10u
i8 xsa1_dn vss 10u
i9 xsa1_t vss 10u
i10 xsa2_dp vss 10u
i11 xsa2_dn vss 10u
i12 xsa2_t vss 10u

* DEVICES THAT STAY OFF
* crossed input switches, straight output switches, the output resets and the
* crossed output NMOS, each found by the bench and stepped, with its gate at the
* rail that holds it off
XM22 sbl off inn2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM23 inp2 off sblb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM24 outp off outp2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM25 outn2 off outn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM26 outp off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM27 vdd off outn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM28 outp vss outn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM29 outp2 vss outn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1

* DEVICES THE BENCH LEAVES
* latch PMOS, a crossed NMOS switch (off), a device from an output to a rail and
* the inverter of straight_b
XM13 outn outp xsa1_hdr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM14 sbl vss inn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM15 outp outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM16 straight straight_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
r13 xsa1_hdr vdd 10meg
r14 straight vdd 10meg

.ends
