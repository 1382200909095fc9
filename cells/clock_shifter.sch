v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=en_n}
C {opin.sym} -700 -140 0 0 {name=p5 lab=clk}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {DIFFERENTIAL INPUT} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -280 -270 0 0 {name=l2 lab=common}
C {lab_pin.sym} -320 -300 0 1 {name=l3 lab=inp}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vss}
T {reads ph odd against even} -340 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -330 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} -40 -270 0 0 {name=l6 lab=common}
C {lab_pin.sym} -80 -300 0 1 {name=l7 lab=inn}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=vss}
T {reads ph odd against even} -100 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 160 -300 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 200 -300 0 0 {name=l12 lab=vdd}
T {mirror load} 140 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 440 -270 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 400 -300 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 440 -300 0 0 {name=l16 lab=vdd}
T {mirror load} 380 -254 0 0 0.15 0.15 {}
T {GATED TAIL} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l17 lab=common}
C {lab_pin.sym} -280 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -320 0 0 1 {name=l19 lab=en}
C {lab_pin.sym} -280 0 0 0 {name=l20 lab=vss}
T {long, sets the tail current} -340 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l21 lab=common}
C {lab_pin.sym} -40 30 0 0 {name=l22 lab=hold_stack}
C {lab_pin.sym} -80 0 0 1 {name=l23 lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l24 lab=vss}
T {as M5, ends a started pulse} -100 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 70 0 0 {name=l41 lab=hold_stack}
C {lab_pin.sym} -40 130 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l43 lab=en_n}
C {lab_pin.sym} -40 100 0 0 {name=l44 lab=vss}
T {minimum, M6 limits the current} -100 146 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 0 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l26 lab=keep_stack}
C {lab_pin.sym} 160 0 0 1 {name=l27 lab=en}
C {lab_pin.sym} 200 0 0 0 {name=l28 lab=vdd}
T {holds sense while gated} 140 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l29 lab=keep_stack}
C {lab_pin.sym} 440 30 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 400 0 0 1 {name=l31 lab=clk}
C {lab_pin.sym} 440 0 0 0 {name=l32 lab=vdd}
T {holds sense while gated} 380 46 0 0 0.15 0.15 {}
T {OUTPUT} -380 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -280 330 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -320 300 0 1 {name=l35 lab=sense}
C {lab_pin.sym} -280 300 0 0 {name=l36 lab=vdd}
T {drives first flop} -340 346 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=M8 W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 270 0 0 {name=l37 lab=clk}
C {lab_pin.sym} -40 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=l39 lab=sense}
C {lab_pin.sym} -40 300 0 0 {name=l40 lab=vss}
T {drives first flop} -100 346 0 0 0.15 0.15 {}
