v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=clk}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=clr}
C {opin.sym} -700 -180 0 0 {name=p4 lab=q}
C {opin.sym} -700 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {INPUT STAGE} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=d}
C {lab_pin.sym} -280 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=input_stack}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
T {2x PMOS in series stack} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -40 -330 0 1 {name=l6 lab=input_stack}
C {lab_pin.sym} -40 -270 0 1 {name=l7 lab=x}
C {lab_pin.sym} -40 -300 0 1 {name=l8 lab=vdd}
T {2x PMOS in series stack} -120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -300 0 0 {name=l9 lab=d}
C {lab_pin.sym} 200 -330 0 1 {name=l10 lab=x}
C {lab_pin.sym} 200 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 200 -300 0 1 {name=l12 lab=vss}
T {minimum pull-down} 120 -260 0 0 0.2 0.2 {}
T {PRECHARGE STAGE WITH CLEAR} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l13 lab=clr}
C {lab_pin.sym} -280 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l15 lab=clear_stack}
C {lab_pin.sym} -280 0 0 1 {name=l16 lab=vdd}
T {wide stack for fast precharge} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 0 0 0 {name=l17 lab=clk}
C {lab_pin.sym} -40 -30 0 1 {name=l18 lab=clear_stack}
C {lab_pin.sym} -40 30 0 1 {name=l19 lab=y}
C {lab_pin.sym} -40 0 0 1 {name=l20 lab=vdd}
T {wide stack for fast precharge} -120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 200 -30 0 1 {name=l22 lab=y}
C {lab_pin.sym} 200 30 0 1 {name=l23 lab=y_stack}
C {lab_pin.sym} 200 0 0 1 {name=l24 lab=vss}
T {LVT for fast evaluate at ss} 120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 440 -30 0 1 {name=l26 lab=y_stack}
C {lab_pin.sym} 440 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l28 lab=vss}
T {LVT for fast evaluate at ss} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l29 lab=clr}
C {lab_pin.sym} 680 -30 0 1 {name=l30 lab=y}
C {lab_pin.sym} 680 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l32 lab=vss}
T {minimum, clear is slow} 600 40 0 0 0.2 0.2 {}
T {KEEPERS FOR LONG CLOCK PHASES} -380 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l33 lab=qb}
C {lab_pin.sym} -280 870 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -280 930 0 1 {name=l35 lab=y}
C {lab_pin.sym} -280 900 0 1 {name=l36 lab=vdd}
T {holds y high, loses to pull-down} -360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 900 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 900 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -40 870 0 1 {name=l38 lab=y}
C {lab_pin.sym} -40 930 0 1 {name=l39 lab=y_hold}
C {lab_pin.sym} -40 900 0 1 {name=l40 lab=vss}
T {series L 1 keeps keeper weak} -120 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 900 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 900 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 200 870 0 1 {name=l42 lab=y_hold}
C {lab_pin.sym} 200 930 0 1 {name=l43 lab=y_stack}
C {lab_pin.sym} 200 900 0 1 {name=l44 lab=vss}
T {minimum, light load on qb} 120 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=M12 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l45 lab=q}
C {lab_pin.sym} 440 870 0 1 {name=l46 lab=x}
C {lab_pin.sym} 440 930 0 1 {name=l47 lab=y_stack}
C {lab_pin.sym} 440 900 0 1 {name=l48 lab=vss}
T {weak, holds x low after a set} 360 940 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -380 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l49 lab=y}
C {lab_pin.sym} -280 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -280 330 0 1 {name=l51 lab=qb}
C {lab_pin.sym} -280 300 0 1 {name=l52 lab=vdd}
T {drives qb against keeper} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 300 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l53 lab=clk}
C {lab_pin.sym} -40 270 0 1 {name=l54 lab=qb}
C {lab_pin.sym} -40 330 0 1 {name=l55 lab=out_stack}
C {lab_pin.sym} -40 300 0 1 {name=l56 lab=vss}
T {LVT for fast evaluate at ss} -120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 300 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l57 lab=y}
C {lab_pin.sym} 200 270 0 1 {name=l58 lab=out_stack}
C {lab_pin.sym} 200 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 200 300 0 1 {name=l60 lab=vss}
T {LVT for fast evaluate at ss} 120 340 0 0 0.2 0.2 {}
T {OUTPUT INVERTER AND KEEPER} -380 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 600 0 0 {name=l61 lab=qb}
C {lab_pin.sym} -280 570 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=l63 lab=q}
C {lab_pin.sym} -280 600 0 1 {name=l64 lab=vdd}
T {drives pin and keeper gates} -360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 600 0 0 {name=M17 W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 600 0 0 {name=l65 lab=qb}
C {lab_pin.sym} -40 570 0 1 {name=l66 lab=q}
C {lab_pin.sym} -40 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -40 600 0 1 {name=l68 lab=vss}
T {drives pin and keeper gates} -120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 600 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 600 0 0 {name=l69 lab=q}
C {lab_pin.sym} 200 570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 200 630 0 1 {name=l71 lab=qb}
C {lab_pin.sym} 200 600 0 1 {name=l72 lab=vdd}
T {weak, loses to output stack} 120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l73 lab=q}
C {lab_pin.sym} 440 570 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 440 630 0 1 {name=l75 lab=out_stack}
C {lab_pin.sym} 440 600 0 1 {name=l76 lab=vss}
T {through y device, idle when qb rises} 360 640 0 0 0.2 0.2 {}
