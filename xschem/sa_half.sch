v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -300 -300 0 0 {name=p10 lab=sel}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=hdr_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail_s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail on the shared enable, narrow: a starved tail lowers the input overdrive, so the latch NMOS count less} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.3 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input pair, two fingers a device, common-centroid in the layout} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.3 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1.8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {latch NMOS at minimum length: a strong pair follows the input pair, so its own mismatch counts less} 1260 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=1.8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=hdr}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {latch PMOS} 460 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=hdr}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=hdr_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=hdr}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
T {header, off when the half is not selected} 1260 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {output and inner resets on the enable itself} 60 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=vdd}
T {inner nodes reset by PMOS to VDD, so every decision starts from the same level whatever the last one was. An NMOS reset to VDD - Vt was a third less swing but had not settled after 2 ns low} 860 435 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=xn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=tail_s}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=sel}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {static select below the tail, so its node stays at ground in a read} 60 635 0 0 0.2 0.2 {}
