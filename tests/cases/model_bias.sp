* Stand-in bias point with known transconductances, loads and noise, no kit needed

* CONFIGURATION
vq0 q0 0 0
vq0b q0b 0 {vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}

* INPUT
vin in 0 0 ac 1

* HELD OUTPUTS
voutp outp 0 {vdd}
voutn outn 0 {vdd}
voutp2 outp2 0 {vdd}
voutn2 outn2 0 {vdd}
hd1n d1 d1m voutn 1
hd1p d1m 0 voutp -1
hd2n d2 d2m voutn2 1
hd2p d2m 0 voutp2 -1
ed2n d2n 0 d2 0 -1

* SUB-UNITS
* 300 uS for SA1 and 100 uS for SA2, split over the two sides. Each held node
* carries 180 uA through 10 kohm, whose thermal noise is the only noise, and 10 fF.
g1p outp 0 in 0 150u
g1n 0 outn in 0 150u
g2p outp2 0 in 0 50u
g2n 0 outn2 in 0 50u
r1p outp 0 10k
r1n outn 0 10k
r2p outp2 0 10k
r2n outn2 0 10k
c1p outp 0 10f
c1n outn 0 10f
c2p outp2 0 10f
c2n outn2 0 10f

* PMOS THRESHOLD
vvtp vtp 0 0.5
