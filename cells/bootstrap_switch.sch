v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLD PHASE} -40 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=trk}
C {lab_pin.sym} 20 -440 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -410 0 1 {name=l4 lab=hold_phase}
T {weak rise, bottom released after gate} -60 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l5 lab=trk}
C {lab_pin.sym} 20 -320 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=hold_phase}
C {lab_pin.sym} 20 -290 0 1 {name=l8 lab=vss}
T {local inverter} -60 -275 0 0 0.15 0.15 {}
T {BOOST CAPACITOR} 260 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -440 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 320 -440 0 1 {name=l10 lab=top}
C {lab_pin.sym} 320 -470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=l12 lab=top}
T {gate and well follow the boost} 240 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l13 lab=top}
C {lab_pin.sym} 300 -270 0 1 {name=l14 lab=bottom}
T {20x gate load for 5% boost} 240 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l15 lab=hold_phase}
C {lab_pin.sym} 320 -160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 320 -190 0 1 {name=l17 lab=bottom}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=vss}
T {discharges bottom in 1 ns} 240 -115 0 0 0.15 0.15 {}
T {GATE TRANSFER} 560 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l19 lab=transfer}
C {lab_pin.sym} 620 -440 0 1 {name=l20 lab=top}
C {lab_pin.sym} 620 -470 0 1 {name=l21 lab=top}
C {lab_pin.sym} 620 -410 0 1 {name=l22 lab=gate}
T {weak, sheds little boost at hold} 540 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 620 -270 0 1 {name=l26 lab=trk}
T {LVT, gate follows trk down} 540 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -440 0 0 {name=l27 lab=trk}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 880 -470 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -410 0 1 {name=l30 lab=transfer}
T {transfer high in hold} 800 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -300 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 880 -300 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 880 -330 0 1 {name=l33 lab=transfer}
C {lab_pin.sym} 880 -270 0 1 {name=l34 lab=bottom}
T {starts the boost at track} 800 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -160 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 880 -160 0 1 {name=l36 lab=bottom}
C {lab_pin.sym} 880 -190 0 1 {name=l37 lab=transfer}
C {lab_pin.sym} 880 -130 0 1 {name=l38 lab=in}
T {minimum, transfer tracks input} 800 -115 0 0 0.15 0.15 {}
T {Devices with body at bottom sit in an isolated p-well (deep n-well).} -60 -600 0 0 0.2 0.2 {}
T {SAMPLING SWITCH} 1120 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -440 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -440 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1180 -440 0 1 {name=l40 lab=bottom}
C {lab_pin.sym} 1180 -470 0 1 {name=l41 lab=bottom}
C {lab_pin.sym} 1180 -410 0 1 {name=l42 lab=in}
T {bottom plate to input} 1100 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -300 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 1180 -300 0 1 {name=l44 lab=bottom}
C {lab_pin.sym} 1180 -330 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1180 -270 0 1 {name=l46 lab=in}
T {4 um for 7 tau in 15 ns at ss} 1100 -255 0 0 0.15 0.15 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -400 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=trk}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
