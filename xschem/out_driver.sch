v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one inverter from the latch's qb, drives an inv_2 and 10 fF of wire} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
