v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=straight}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=straight_b}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=cross}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=cross_b}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=b}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=ya}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=yb}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=straight}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ya}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {straight pair} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ya}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=straight_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {PMOS at 1.0 um: near VDD it alone returns the input pair kickback, and at minimum width its mismatch showed in the SA2 trip} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=straight}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=yb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=yb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=straight_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=cross}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=yb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {crossed pair} 60 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=yb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=cross_b}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=cross}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=ya}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=ya}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=cross_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
