v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=clr}
C {opin.sym} -700 -220 0 0 {name=p3 lab=q}
C {opin.sym} -700 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
T {INPUT STAGE} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -270 0 0 {name=l2 lab=input_stack}
C {lab_pin.sym} -320 -300 0 1 {name=l3 lab=qd}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd}
T {toggles from own output} -340 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -330 0 0 {name=l5 lab=input_stack}
C {lab_pin.sym} -40 -270 0 0 {name=l6 lab=x}
C {lab_pin.sym} -80 -300 0 1 {name=l7 lab=clk}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=vdd}
T {isolates x while clk high} -100 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l9 lab=x}
C {lab_pin.sym} 200 -270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 160 -300 0 1 {name=l11 lab=qd}
C {lab_pin.sym} 200 -300 0 0 {name=l12 lab=vss}
T {minimum, pulls x low} 140 -254 0 0 0.15 0.15 {}
T {PRECHARGED STAGE} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -280 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} -320 0 0 1 {name=l15 lab=clk}
C {lab_pin.sym} -280 0 0 0 {name=l16 lab=vdd}
T {small, limits kick on y} -340 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} -40 30 0 0 {name=l18 lab=y_stack}
C {lab_pin.sym} -80 0 0 1 {name=l19 lab=x}
C {lab_pin.sym} -40 0 0 0 {name=l20 lab=vss}
T {2x NMOS in series stack} -100 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l21 lab=y_stack}
C {lab_pin.sym} 200 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l23 lab=clk}
C {lab_pin.sym} 200 0 0 0 {name=l24 lab=vss}
T {clock at rail} 140 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 440 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l27 lab=clr}
C {lab_pin.sym} 440 0 0 0 {name=l28 lab=vss}
T {clear beats the precharge} 380 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 680 30 0 0 {name=l30 lab=y_stack}
C {lab_pin.sym} 640 0 0 1 {name=l31 lab=qd}
C {lab_pin.sym} 680 0 0 0 {name=l32 lab=vss}
T {weak, holds y low} 620 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l34 lab=y}
C {lab_pin.sym} 880 0 0 1 {name=l35 lab=qd}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
T {weak, holds y high} 860 46 0 0 0.15 0.15 {}
T {OUTPUT STAGE} -380 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -280 330 0 0 {name=l38 lab=qd}
C {lab_pin.sym} -320 300 0 1 {name=l39 lab=y}
C {lab_pin.sym} -280 300 0 0 {name=l40 lab=vdd}
T {dynamic, holds the toggle} -340 346 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 270 0 0 {name=l41 lab=qd}
C {lab_pin.sym} -40 330 0 0 {name=l42 lab=out_stack}
C {lab_pin.sym} -80 300 0 1 {name=l43 lab=y}
C {lab_pin.sym} -40 300 0 0 {name=l44 lab=vss}
T {2x NMOS in series stack} -100 346 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l45 lab=out_stack}
C {lab_pin.sym} 200 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 160 300 0 1 {name=l47 lab=clk}
C {lab_pin.sym} 200 300 0 0 {name=l48 lab=vss}
T {clock at rail, less kick on qd} 140 346 0 0 0.15 0.15 {}
T {COUNT OUTPUT} -380 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -280 630 0 0 {name=l50 lab=q}
C {lab_pin.sym} -320 600 0 1 {name=l51 lab=qd}
C {lab_pin.sym} -280 600 0 0 {name=l52 lab=vdd}
T {drives logic input} -340 646 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 600 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 570 0 0 {name=l53 lab=q}
C {lab_pin.sym} -40 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -80 600 0 1 {name=l55 lab=qd}
C {lab_pin.sym} -40 600 0 0 {name=l56 lab=vss}
T {drives logic input} -100 646 0 0 0.15 0.15 {}
T {RESTORED CARRY} -380 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 0 {name=lM15d lab=vdd}
C {lab_pin.sym} -280 930 0 0 {name=lM15s lab=qb}
C {lab_pin.sym} -320 900 0 1 {name=lM15g lab=q}
C {lab_pin.sym} -280 900 0 0 {name=lM15b lab=vdd}
T {restores the carry, clocks the next stage} -340 946 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 900 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 870 0 0 {name=lM16d lab=qb}
C {lab_pin.sym} -40 930 0 0 {name=lM16s lab=vss}
C {lab_pin.sym} -80 900 0 1 {name=lM16g lab=q}
C {lab_pin.sym} -40 900 0 0 {name=lM16b lab=vss}
T {so qd carries no clock load} -100 946 0 0 0.15 0.15 {}
