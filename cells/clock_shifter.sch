v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=mirror_p}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=mirror_n}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=en}
C {opin.sym} -1200 -480 0 0 {name=p4 lab=clk_a}
C {opin.sym} -1200 -440 0 0 {name=p5 lab=clk_b}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 -360 0 0 {name=p7 lab=vss}
T {MIRROR OUTPUTS} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -270 0 0 {name=l2 lab=out_a}
C {lab_pin.sym} -320 -300 0 1 {name=l3 lab=mirror_n}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd}
T {twice the diode} -340 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -40 -270 0 0 {name=l6 lab=sink_a}
C {lab_pin.sym} -80 -300 0 1 {name=l7 lab=mirror_p}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=vdd}
T {twice the diode} -100 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l9 lab=sink_a}
C {lab_pin.sym} 200 -270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 160 -300 0 1 {name=l11 lab=sink_a}
C {lab_pin.sym} 200 -300 0 0 {name=l12 lab=vss}
T {minimum} 140 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l13 lab=out_a}
C {lab_pin.sym} 440 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 400 -300 0 1 {name=l15 lab=sink_a}
C {lab_pin.sym} 440 -300 0 0 {name=l16 lab=vss}
T {minimum} 380 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -270 0 0 {name=l18 lab=out_b}
C {lab_pin.sym} 640 -300 0 1 {name=l19 lab=mirror_p}
C {lab_pin.sym} 680 -300 0 0 {name=l20 lab=vdd}
T {twice the diode} 620 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l22 lab=sink_b}
C {lab_pin.sym} 880 -300 0 1 {name=l23 lab=mirror_n}
C {lab_pin.sym} 920 -300 0 0 {name=l24 lab=vdd}
T {twice the diode} 860 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -330 0 0 {name=l25 lab=sink_b}
C {lab_pin.sym} 1160 -270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l27 lab=sink_b}
C {lab_pin.sym} 1160 -300 0 0 {name=l28 lab=vss}
T {minimum} 1100 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l29 lab=out_b}
C {lab_pin.sym} 1400 -270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1360 -300 0 1 {name=l31 lab=sink_b}
C {lab_pin.sym} 1400 -300 0 0 {name=l32 lab=vss}
T {minimum} 1340 -254 0 0 0.15 0.15 {}
T {GATE AND OUTPUT} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -280 30 0 0 {name=l34 lab=out_a}
C {lab_pin.sym} -320 0 0 1 {name=l35 lab=en}
C {lab_pin.sym} -280 0 0 0 {name=l36 lab=vdd}
T {minimum, beats the sink} -340 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -40 30 0 0 {name=l38 lab=clk_a}
C {lab_pin.sym} -80 0 0 1 {name=l39 lab=out_a}
C {lab_pin.sym} -40 0 0 0 {name=l40 lab=vdd}
T {drives first flop} -100 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l41 lab=clk_a}
C {lab_pin.sym} 200 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l43 lab=out_a}
C {lab_pin.sym} 200 0 0 0 {name=l44 lab=vss}
T {drives first flop} 140 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 680 30 0 0 {name=l46 lab=out_b}
C {lab_pin.sym} 640 0 0 1 {name=l47 lab=en}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=vdd}
T {minimum, beats the sink} 620 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 880 0 0 1 {name=l51 lab=out_b}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=vdd}
T {drives first flop} 860 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l53 lab=clk_b}
C {lab_pin.sym} 1160 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l55 lab=out_b}
C {lab_pin.sym} 1160 0 0 0 {name=l56 lab=vss}
T {drives first flop} 1100 46 0 0 0.15 0.15 {}
