v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=se}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=q0}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=q0b}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=q1}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=q1b}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -400 -190 0 0 {name=p7 lab=sel1}
C {devices/opin.sym} -400 -185 0 0 {name=p17 lab=sel2}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=hdr1_b}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=hdr2_b}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=straight}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=straight_b}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=cross}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=cross_b}
C {devices/iopin.sym} -400 -40 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sel1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sel1 low in SA2 alone} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=n1s}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=q0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=sel1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=q0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=sel1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=hdr1_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=sel1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=hdr1_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=sel2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=q1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=n2s}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {sel2 low in SA1 alone} 860 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=n2s}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=q0b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=q1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=sel2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=q0b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=sel2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=hdr2_b}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=sel2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=sel2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=hdr2_b}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=cross_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=q1b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=c1s}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {SA1-SA2: cross_b low} 60 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=c1s}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=q0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=q1b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=cross_b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=q0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=cross_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=cross}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=cross_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=cross_b}
C {devices/lab_pin.sym} 420 830 0 0 {name=l71 lab=cross}
C {devices/lab_pin.sym} 420 800 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l73 lab=straight}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=cross}
C {devices/lab_pin.sym} 820 830 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=vss}
T {straight unless crossed or SA1 alone} 860 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l77 lab=straight}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=hdr2_b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=cross}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=st1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l85 lab=st1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 lab=hdr2_b}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l87 lab=straight}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l89 lab=straight_b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l90 lab=straight}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l94 lab=straight}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l95 lab=straight_b}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=rst_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=se}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {two inverters from se to en. Their rising edge sets the slowest read, SA2 alone at ss, 1.62 V and 105 C, so the rst_b pull-down and the en pull-up are wide} 60 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=se}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=rst_b}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=rst_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=vss}
T {en drives both tails and every reset, so the resets release as the tails turn on and cannot fight them} 860 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=rst_b}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 lab=en}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
