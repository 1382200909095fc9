v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=clr_n}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=q}
C {opin.sym} -1200 -480 0 0 {name=p4 lab=carry}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
T {LOCAL CLOCK} -380 -710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -570 0 0 {name=l2 lab=clk_n}
C {lab_pin.sym} -320 -600 0 1 {name=l3 lab=clk}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vdd}
T {minimum} -340 -554 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -600 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -630 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} -40 -570 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -80 -600 0 1 {name=l7 lab=clk}
C {lab_pin.sym} -40 -600 0 0 {name=l8 lab=vss}
T {minimum} -100 -554 0 0 0.15 0.15 {}
T {MASTER} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l9 lab=carry}
C {lab_pin.sym} -280 -270 0 0 {name=l10 lab=master}
C {lab_pin.sym} -320 -300 0 1 {name=l11 lab=clk_n}
C {lab_pin.sym} -280 -300 0 0 {name=l12 lab=vss}
T {open while clk low} -340 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -330 0 0 {name=l13 lab=master}
C {lab_pin.sym} -40 -270 0 0 {name=l14 lab=carry}
C {lab_pin.sym} -80 -300 0 1 {name=l15 lab=clk}
C {lab_pin.sym} -40 -300 0 0 {name=l16 lab=vdd}
T {open while clk low} -100 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l18 lab=master_n}
C {lab_pin.sym} 280 -300 0 1 {name=l19 lab=master}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
T {clear sets master_n} 260 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 560 -270 0 0 {name=l22 lab=master_n}
C {lab_pin.sym} 520 -300 0 1 {name=l23 lab=clr_n}
C {lab_pin.sym} 560 -300 0 0 {name=l24 lab=vdd}
T {clear sets master_n} 500 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l25 lab=master_n}
C {lab_pin.sym} 800 -270 0 0 {name=l26 lab=master_stack}
C {lab_pin.sym} 760 -300 0 1 {name=l27 lab=master}
C {lab_pin.sym} 800 -300 0 0 {name=l28 lab=vss}
T {clear sets master_n} 740 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 0 {name=l29 lab=master_stack}
C {lab_pin.sym} 1040 -270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1000 -300 0 1 {name=l31 lab=clr_n}
C {lab_pin.sym} 1040 -300 0 0 {name=l32 lab=vss}
T {clear sets master_n} 980 -254 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -280 -70 0 0 {name=l34 lab=master_hold}
C {lab_pin.sym} -320 -100 0 1 {name=l35 lab=master_n}
C {lab_pin.sym} -280 -100 0 0 {name=l36 lab=vdd}
T {minimum} -340 -54 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -130 0 0 {name=l37 lab=master_hold}
C {lab_pin.sym} -40 -70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -80 -100 0 1 {name=l39 lab=master_n}
C {lab_pin.sym} -40 -100 0 0 {name=l40 lab=vss}
T {minimum} -100 -54 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l41 lab=master_hold}
C {lab_pin.sym} 320 -70 0 0 {name=l42 lab=master}
C {lab_pin.sym} 280 -100 0 1 {name=l43 lab=clk}
C {lab_pin.sym} 320 -100 0 0 {name=l44 lab=vss}
T {holds while clk high} 260 -54 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=l45 lab=master}
C {lab_pin.sym} 560 -70 0 0 {name=l46 lab=master_hold}
C {lab_pin.sym} 520 -100 0 1 {name=l47 lab=clk_n}
C {lab_pin.sym} 560 -100 0 0 {name=l48 lab=vdd}
T {holds while clk high} 500 -54 0 0 0.15 0.15 {}
T {SLAVE} -380 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l49 lab=master_n}
C {lab_pin.sym} -280 230 0 0 {name=l50 lab=slave}
C {lab_pin.sym} -320 200 0 1 {name=l51 lab=clk}
C {lab_pin.sym} -280 200 0 0 {name=l52 lab=vss}
T {open while clk high} -340 246 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 170 0 0 {name=l53 lab=slave}
C {lab_pin.sym} -40 230 0 0 {name=l54 lab=master_n}
C {lab_pin.sym} -80 200 0 1 {name=l55 lab=clk_n}
C {lab_pin.sym} -40 200 0 0 {name=l56 lab=vdd}
T {open while clk high} -100 246 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l58 lab=q}
C {lab_pin.sym} 280 200 0 1 {name=l59 lab=slave}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=vdd}
T {drives logic input} 260 246 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 560 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l63 lab=slave}
C {lab_pin.sym} 560 200 0 0 {name=l64 lab=vss}
T {drives logic input} 500 246 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -280 430 0 0 {name=l66 lab=slave_hold}
C {lab_pin.sym} -320 400 0 1 {name=l67 lab=q}
C {lab_pin.sym} -280 400 0 0 {name=l68 lab=vdd}
T {clear sets slave} -340 446 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 400 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -40 430 0 0 {name=l70 lab=slave_hold}
C {lab_pin.sym} -80 400 0 1 {name=l71 lab=clr_n}
C {lab_pin.sym} -40 400 0 0 {name=l72 lab=vdd}
T {clear sets slave} -100 446 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 400 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l73 lab=slave_hold}
C {lab_pin.sym} 200 430 0 0 {name=l74 lab=slave_stack}
C {lab_pin.sym} 160 400 0 1 {name=l75 lab=q}
C {lab_pin.sym} 200 400 0 0 {name=l76 lab=vss}
T {clear sets slave} 140 446 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l77 lab=slave_stack}
C {lab_pin.sym} 440 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l79 lab=clr_n}
C {lab_pin.sym} 440 400 0 0 {name=l80 lab=vss}
T {clear sets slave} 380 446 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l81 lab=slave_hold}
C {lab_pin.sym} 720 430 0 0 {name=l82 lab=slave}
C {lab_pin.sym} 680 400 0 1 {name=l83 lab=clk_n}
C {lab_pin.sym} 720 400 0 0 {name=l84 lab=vss}
T {holds while clk low} 660 446 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l85 lab=slave}
C {lab_pin.sym} 960 430 0 0 {name=l86 lab=slave_hold}
C {lab_pin.sym} 920 400 0 1 {name=l87 lab=clk}
C {lab_pin.sym} 960 400 0 0 {name=l88 lab=vdd}
T {holds while clk low} 900 446 0 0 0.15 0.15 {}
T {CARRY OUTPUT} -380 590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -280 730 0 0 {name=l90 lab=carry}
C {lab_pin.sym} -320 700 0 1 {name=l91 lab=q}
C {lab_pin.sym} -280 700 0 0 {name=l92 lab=vdd}
T {clocks the next stage and feeds the master} -340 746 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 700 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 670 0 0 {name=l93 lab=carry}
C {lab_pin.sym} -40 730 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -80 700 0 1 {name=l95 lab=q}
C {lab_pin.sym} -40 700 0 0 {name=l96 lab=vss}
T {clocks the next stage and feeds the master} -100 746 0 0 0.15 0.15 {}
