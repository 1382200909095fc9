v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT} -40 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=sel_n}
T {local inverter} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=sel_n}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l8 lab=vss}
T {local inverter} 200 45 0 0 0.15 0.15 {}
T {BOOST CAPACITOR} -40 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=top}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=top}
T {weak, loses race to M6} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 300 0 0 {name=C1 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l13 lab=top}
C {lab_pin.sym} 260 330 0 1 {name=l14 lab=bottom}
T {boost about 0.88 VDD} 200 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l15 lab=sel_n}
C {lab_pin.sym} 540 270 0 1 {name=l16 lab=bottom}
C {lab_pin.sym} 540 300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 330 0 1 {name=l18 lab=vss}
T {long L, gate lands first} 460 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 300 0 0 {name=l19 lab=sel}
C {lab_pin.sym} 800 270 0 1 {name=l20 lab=bottom}
C {lab_pin.sym} 800 300 0 1 {name=l21 lab=bottom}
C {lab_pin.sym} 800 330 0 1 {name=l22 lab=tap}
T {LVT, lifts bottom to high taps} 720 345 0 0 0.15 0.15 {}
T {GATE TRANSFER} -40 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=top}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=top}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=gate}
T {Vsg is the boost} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l27 lab=tap}
C {lab_pin.sym} 280 570 0 1 {name=l28 lab=gate}
C {lab_pin.sym} 280 600 0 1 {name=l29 lab=bottom}
C {lab_pin.sym} 280 630 0 1 {name=l30 lab=bottom}
T {gate to bottom when idle} 200 645 0 0 0.15 0.15 {}
T {SWITCH} -40 780 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 20 870 0 1 {name=l32 lab=bus}
C {lab_pin.sym} 20 900 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 20 930 0 1 {name=l34 lab=tap}
T {0.3 V overdrive, ss cold} -60 945 0 0 0.15 0.15 {}
T {Devices with body at bottom sit in an isolated p-well.} -40 990 0 0 0.2 0.2 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=tap}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=bus}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=sel}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=vss}
