v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=pre_b}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=blb}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {restores a line written to 0 V in well under 1 ns} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pre_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=blb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pre_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=bl}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {equaliser} 860 35 0 0 0.2 0.2 {}
