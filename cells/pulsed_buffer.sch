v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=phibuf}
C {opin.sym} -700 -180 0 0 {name=p4 lab=q}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
T {INPUT STAGE} -380 -410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -280 -330 0 1 {name=l2 lab=drain_a}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {1 um keeps phase load small} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -300 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -300 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -40 -330 0 1 {name=l6 lab=drain_b}
C {lab_pin.sym} -40 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -40 -300 0 1 {name=l8 lab=vss}
T {1 um keeps phase load small} -120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -300 0 0 {name=l9 lab=strobe}
C {lab_pin.sym} 200 -330 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 200 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 200 -300 0 1 {name=l12 lab=vss}
T {2x pair for fast integration} 120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l13 lab=strobe}
C {lab_pin.sym} 440 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 440 -270 0 1 {name=l15 lab=drain_a}
C {lab_pin.sym} 440 -300 0 1 {name=l16 lab=vdd}
T {minimum, reset has ns} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -300 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} 680 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 680 -270 0 1 {name=l19 lab=drain_b}
C {lab_pin.sym} 680 -300 0 1 {name=l20 lab=vdd}
T {minimum, reset has ns} 600 -260 0 0 0.2 0.2 {}
T {REGENERATIVE LATCH} -380 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l21 lab=phibuf_b}
C {lab_pin.sym} -280 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l23 lab=latch_tail}
C {lab_pin.sym} -280 0 0 1 {name=l24 lab=vdd}
T {strong latch supply} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 0 0 0 {name=l25 lab=out_b}
C {lab_pin.sym} -40 -30 0 1 {name=l26 lab=latch_tail}
C {lab_pin.sym} -40 30 0 1 {name=l27 lab=out_a}
C {lab_pin.sym} -40 0 0 1 {name=l28 lab=vdd}
T {fast regeneration} -120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 0 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l29 lab=out_a}
C {lab_pin.sym} 200 -30 0 1 {name=l30 lab=latch_tail}
C {lab_pin.sym} 200 30 0 1 {name=l31 lab=out_b}
C {lab_pin.sym} 200 0 0 1 {name=l32 lab=vdd}
T {fast regeneration} 120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l33 lab=out_b}
C {lab_pin.sym} 440 -30 0 1 {name=l34 lab=out_a}
C {lab_pin.sym} 440 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l36 lab=vss}
T {LVT keeps gain at ss cold} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l37 lab=out_a}
C {lab_pin.sym} 680 -30 0 1 {name=l38 lab=out_b}
C {lab_pin.sym} 680 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l40 lab=vss}
T {LVT keeps gain at ss cold} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=drain_a}
C {lab_pin.sym} 920 -30 0 1 {name=l42 lab=out_a}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
T {releases latch as pair integrates} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l45 lab=drain_b}
C {lab_pin.sym} 1160 -30 0 1 {name=l46 lab=out_b}
C {lab_pin.sym} 1160 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l48 lab=vss}
T {releases latch as pair integrates} 1080 40 0 0 0.2 0.2 {}
T {LOCAL CLOCK} -380 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l49 lab=phibuf}
C {lab_pin.sym} -280 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -280 330 0 1 {name=l51 lab=phibuf_b}
C {lab_pin.sym} -280 300 0 1 {name=l52 lab=vdd}
T {sharp edge, latch powers first} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l53 lab=phibuf}
C {lab_pin.sym} -40 270 0 1 {name=l54 lab=phibuf_b}
C {lab_pin.sym} -40 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -40 300 0 1 {name=l56 lab=vss}
T {sharp edge, latch powers first} -120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 300 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l57 lab=phibuf_b}
C {lab_pin.sym} 200 270 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 200 330 0 1 {name=l59 lab=strobe}
C {lab_pin.sym} 200 300 0 1 {name=l60 lab=vdd}
T {sharp strobe for input stage} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l61 lab=phibuf_b}
C {lab_pin.sym} 440 270 0 1 {name=l62 lab=strobe}
C {lab_pin.sym} 440 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l64 lab=vss}
T {sharp strobe for input stage} 360 340 0 0 0.2 0.2 {}
T {HOLD LATCH} -380 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 600 0 0 {name=l65 lab=out_b}
C {lab_pin.sym} -280 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=l67 lab=q_stack}
C {lab_pin.sym} -280 600 0 1 {name=l68 lab=vdd}
T {LVT NMOS, resolves at ss cold} -360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 600 0 0 {name=l69 lab=qb}
C {lab_pin.sym} -40 570 0 1 {name=l70 lab=q_stack}
C {lab_pin.sym} -40 630 0 1 {name=l71 lab=q}
C {lab_pin.sym} -40 600 0 1 {name=l72 lab=vdd}
T {LVT NMOS, resolves at ss cold} -120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 600 0 0 {name=l73 lab=out_b}
C {lab_pin.sym} 200 570 0 1 {name=l74 lab=q}
C {lab_pin.sym} 200 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 200 600 0 1 {name=l76 lab=vss}
T {LVT NMOS, resolves at ss cold} 120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 440 570 0 1 {name=l78 lab=q}
C {lab_pin.sym} 440 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l80 lab=vss}
T {LVT NMOS, resolves at ss cold} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l81 lab=out_a}
C {lab_pin.sym} -280 870 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -280 930 0 1 {name=l83 lab=qb_stack}
C {lab_pin.sym} -280 900 0 1 {name=l84 lab=vdd}
T {LVT NMOS, resolves at ss cold} -360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 900 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 900 0 0 {name=l85 lab=q}
C {lab_pin.sym} -40 870 0 1 {name=l86 lab=qb_stack}
C {lab_pin.sym} -40 930 0 1 {name=l87 lab=qb}
C {lab_pin.sym} -40 900 0 1 {name=l88 lab=vdd}
T {LVT NMOS, resolves at ss cold} -120 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 900 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 900 0 0 {name=l89 lab=out_a}
C {lab_pin.sym} 200 870 0 1 {name=l90 lab=qb}
C {lab_pin.sym} 200 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 200 900 0 1 {name=l92 lab=vss}
T {LVT NMOS, resolves at ss cold} 120 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 900 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l93 lab=q}
C {lab_pin.sym} 440 870 0 1 {name=l94 lab=qb}
C {lab_pin.sym} 440 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l96 lab=vss}
T {LVT NMOS, resolves at ss cold} 360 940 0 0 0.2 0.2 {}
