* sense_amp: SA1 direct, SA2 behind the swap switches, decode and configuration cells

.subckt sense_amp se sbl sblb outp outn cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 vdd vss

* SUB-UNITS
xsa1 en sel1 hdr1_b sbl sblb outp outn vdd vss sa_half
xsa2 en sel2 hdr2_b inp2 inn2 outp2 outn2 vdd vss sa_half

* SA2 INPUT AND OUTPUT SWITCHES
* Crossed, both switches swap together, so SA2's offset changes sign and its signal still adds.
xswin straight straight_b cross cross_b sbl sblb inp2 inn2 vdd vss input_switch
xswout straight straight_b cross cross_b outp2 outn2 outp outn vdd vss swap_switch

* CONFIGURATION
xcfg0 cfg_wl cfg_bl0 cfg_blb0 q0 q0b vdd vss cfg_cell
xcfg1 cfg_wl cfg_bl1 cfg_blb1 q1 q1b vdd vss cfg_cell
xgate se q0 q0b q1 q1b en sel1 sel2 hdr1_b hdr2_b straight straight_b cross cross_b vdd vss sense_gate

.ends
