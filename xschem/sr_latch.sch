v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=s_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=r_b}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {matched input inverters, the only load on the amplifier outputs} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=s_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=s}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=r}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=r_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=r_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=r}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {set: qb down, which drives data out high} 60 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=r}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {reset: q down} 460 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=r}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=kq}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
T {pull-up of q, cut while reset drives} 860 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=kq}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=qb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=q}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=s}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=kb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {pull-up of qb, cut while set drives, wide for the falling data out} 460 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=kb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=qb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
