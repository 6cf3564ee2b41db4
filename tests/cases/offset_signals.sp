* The stand-in amplifier's parts as voltages, for the stand-in read paths

xsa aoutp aoutn vdd 0 sense_amp
vsupply vdd 0 {vdd}

* PARTS, V
* Each is half the difference of its followers, and the switches' a current
* difference over 100 ohm.
bl1 l1 0 v = 0.5 * (v(xsa.xsa1_xp) - v(xsa.xsa1_xn))
bl2 l2 0 v = 0.5 * (v(xsa.xsa2_xp) - v(xsa.xsa2_xn))
bs s 0 v = 100 * (i(v.xsa.vinp2) - i(v.xsa.vinn2))
bi1 i1 0 v = 0.5 * (v(xsa.xsa1_dp) - v(xsa.xsa1_dn))
bi2 i2 0 v = 0.5 * (v(xsa.xsa2_dp) - v(xsa.xsa2_dn))
bd d 0 v = v(xsa.xsa1_t) - v(xsa.xsa2_t)
