* Stand-in kit: the two devices with the kit's mismatch expressions around a plain BSIM4 card

.option scale=1.0u

.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0
+ sw_vth0_sky130_fd_pr__pfet_01v8 = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
+ sw_vth0_sky130_fd_pr__pfet_01v8_mc = 0

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b standin_nmos l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.model standin_nmos nmos level = 54 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b standin_pmos l = {l} w = {w} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model standin_pmos pmos level = 54 version = 4.5
.ends sky130_fd_pr__pfet_01v8
