* swap switch bench: on-conductance of one straight pair over the common-mode range

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vst straight 0 {vdd}
vstb straight_b 0 0
vcr cross 0 0
vcrb cross_b 0 {vdd}

* 10 mV ACROSS THE GATE AT EVERY LEVEL
va a 0 0
bya ya 0 v = v(a) - 0.01
vb b 0 0
vyb yb 0 0

xsw straight straight_b cross cross_b a b ya yb vdd 0 swap_switch

.control
op
let top = v(vdd)
dc va 0 $&top 0.02
let conductance = -i(va) / 0.01 * 1e6
meas dc g_min min conductance
meas dc g_max max conductance
echo "g_min_us = $&g_min"
echo "g_max_us = $&g_max"
wrdata switch.txt conductance
.endc

.end
