v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=sel}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=blb}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=sbl}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=sblb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sbl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {PMOS carries the read signal near VDD} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=bl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=sbl}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {NMOS carries the write to 0 V} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=sblb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=sel_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=blb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=blb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=sblb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=sel_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {select inverter} 60 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=sel_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
