v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=en}
C {opin.sym} -700 -180 0 0 {name=p4 lab=clk}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
T {DIFFERENTIAL PAIR} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -280 -330 0 1 {name=l2 lab=load_a}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=common}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {wide pair steers fully} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -300 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -40 -330 0 1 {name=l6 lab=load_b}
C {lab_pin.sym} -40 -270 0 1 {name=l7 lab=common}
C {lab_pin.sym} -40 -300 0 1 {name=l8 lab=vss}
T {wide pair steers fully} -120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M3 W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 200 -330 0 1 {name=l10 lab=common}
C {lab_pin.sym} 200 -270 0 1 {name=l11 lab=tail_switch}
C {lab_pin.sym} 200 -300 0 1 {name=l12 lab=vss}
T {long L sets about 30 uA} 120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l13 lab=en}
C {lab_pin.sym} 440 -330 0 1 {name=l14 lab=tail_switch}
C {lab_pin.sym} 440 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l16 lab=vss}
T {minimum switch under the tail} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -300 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 680 -330 0 1 {name=l18 lab=tail_switch}
C {lab_pin.sym} 680 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l20 lab=vss}
T {keeps a started pulse whole} 600 -260 0 0 0.2 0.2 {}
T {MIRRORS} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l21 lab=load_a}
C {lab_pin.sym} -280 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l23 lab=load_a}
C {lab_pin.sym} -280 0 0 1 {name=l24 lab=vdd}
T {diode load, fast pole} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 0 0 0 {name=l25 lab=load_b}
C {lab_pin.sym} -40 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -40 30 0 1 {name=l27 lab=load_b}
C {lab_pin.sym} -40 0 0 1 {name=l28 lab=vdd}
T {diode load, fast pole} -120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 0 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l29 lab=load_b}
C {lab_pin.sym} 200 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 200 0 0 1 {name=l32 lab=vdd}
T {2x mirror, no static current} 120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l33 lab=load_a}
C {lab_pin.sym} 440 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l35 lab=sink}
C {lab_pin.sym} 440 0 0 1 {name=l36 lab=vdd}
T {1:1 into NMOS mirror} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l37 lab=sink}
C {lab_pin.sym} 680 -30 0 1 {name=l38 lab=sink}
C {lab_pin.sym} 680 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l40 lab=vss}
T {diode of output mirror} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=sink}
C {lab_pin.sym} 920 -30 0 1 {name=l42 lab=sense}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
T {2x mirror, no static current} 840 40 0 0 0.2 0.2 {}
T {ENABLE AND DRIVER} -380 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l45 lab=en}
C {lab_pin.sym} -280 270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -280 330 0 1 {name=l47 lab=hold_stack}
C {lab_pin.sym} -280 300 0 1 {name=l48 lab=vdd}
T {holds clock low when idle} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l49 lab=clk}
C {lab_pin.sym} -40 270 0 1 {name=l50 lab=hold_stack}
C {lab_pin.sym} -40 330 0 1 {name=l51 lab=sense}
C {lab_pin.sym} -40 300 0 1 {name=l52 lab=vdd}
T {waits for clock low, no runt} -120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 300 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 200 270 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 200 330 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 200 300 0 1 {name=l56 lab=vdd}
T {drives first flip-flop clock} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M15 W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 440 270 0 1 {name=l58 lab=clk}
C {lab_pin.sym} 440 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l60 lab=vss}
T {drives first flip-flop clock} 360 340 0 0 0.2 0.2 {}
