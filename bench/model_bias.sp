* model bias point: tails on, every sub-unit output held at the reset level

* SUPPLY
vdd vdd 0 {vdd}

* CONFIGURATION
vcwl cfg_wl 0 {vdd}
vq0 cfg_bl0 0 0
vq0b cfg_blb0 0 {vdd}
vq1 cfg_bl1 0 0
vq1b cfg_blb1 0 {vdd}

* ENABLE
* se held high keeps the tails on and the resets released.
vse se 0 {vdd}

* INPUTS
* Sense lines at the precharge level, split evenly about it by vin.
vcm cm 0 {vdd}
vin in 0 0 ac 1
einp sbl cm in 0 0.5
einn sblb cm in 0 -0.5

* HELD OUTPUTS
* SA2's own outputs are held by their flattened names, because a DC current
* through the output switch would drop about 0.4 V and leave SA2 regenerating.
voutp outp 0 {vdd}
voutn outn 0 {vdd}
voutp2 xsa.outp2 0 {vdd}
voutn2 xsa.outn2 0 {vdd}

* DIFFERENTIAL OUTPUT CURRENTS
* v(d1) and v(d2) are SA1's and SA2's differential currents in A, and
* v(d2n) is minus v(d2), for noise outputs of one or both sub-units.
hd1n d1 d1m voutn 1
hd1p d1m 0 voutp -1
hd2n d2 d2m voutn2 1
hd2p d2m 0 voutp2 -1
ed2n d2n 0 d2 0 -1

* PMOS THRESHOLD PROBE
* A latch-size PMOS at the constant-current threshold, 100 nA times W/L.
* v(vtp) is its threshold magnitude.
xprobe probe probe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
iprobe probe 0 280n
evtp vtp 0 vdd probe 1

* AMPLIFIER AND ITS LOAD
xsa se sbl sblb outp outn cfg_wl cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1 vdd 0 sense_amp
xlatch outn outp q qb vdd 0 sr_latch
cq qb 0 1.2f
