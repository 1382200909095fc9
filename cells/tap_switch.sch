v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT} -40 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 20 -440 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -410 0 1 {name=l4 lab=sel_n}
T {local inverter} -60 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 20 -320 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=sel_n}
C {lab_pin.sym} 20 -290 0 1 {name=l8 lab=vss}
T {local inverter} -60 -275 0 0 0.15 0.15 {}
T {BOOST CAPACITOR} 260 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -440 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 320 -440 0 1 {name=l10 lab=top}
C {lab_pin.sym} 320 -470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=l12 lab=top}
T {well follows boost} 240 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l13 lab=top}
C {lab_pin.sym} 300 -270 0 1 {name=l14 lab=bottom}
T {8x gate load} 240 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l15 lab=sel_n}
C {lab_pin.sym} 320 -160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 320 -190 0 1 {name=l17 lab=bottom}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=vss}
T {long L, gate lands before bottom} 240 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -20 0 0 {name=l19 lab=sel}
C {lab_pin.sym} 320 -20 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l21 lab=bottom}
C {lab_pin.sym} 320 10 0 1 {name=l22 lab=tap}
T {lifts bottom at select} 240 25 0 0 0.15 0.15 {}
T {GATE TRANSFER} 560 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 620 -440 0 1 {name=l24 lab=top}
C {lab_pin.sym} 620 -470 0 1 {name=l25 lab=top}
C {lab_pin.sym} 620 -410 0 1 {name=l26 lab=gate}
T {gate at the tap, so Vsg is the boost} 540 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l27 lab=tap}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 620 -270 0 1 {name=l30 lab=bottom}
T {gate to bottom when idle} 540 -255 0 0 0.15 0.15 {}
T {TAP SWITCH} 860 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -440 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 920 -440 0 1 {name=l32 lab=bottom}
C {lab_pin.sym} 920 -470 0 1 {name=l33 lab=bus}
C {lab_pin.sym} 920 -410 0 1 {name=l34 lab=tap}
T {0.3 V overdrive at tap 16, ss cold} 840 -395 0 0 0.15 0.15 {}
T {Devices with body at bottom sit in an isolated p-well.} 820 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=tap}
C {iopin.sym} -300 -400 0 0 {name=p2 lab=bus}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=sel}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
