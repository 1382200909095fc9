v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLD PHASE} -40 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=trk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=hold_phase}
T {stiff against bottom swing} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=trk}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=hold_phase}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l8 lab=vss}
T {stiff against bottom swing} 200 45 0 0 0.15 0.15 {}
T {BOOST CAPACITOR} -40 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=top}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=top}
T {gate and well follow boost} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 300 0 0 {name=C1 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l13 lab=top}
C {lab_pin.sym} 260 330 0 1 {name=l14 lab=bottom}
T {boost about 0.75 VDD} 200 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l15 lab=hold_phase}
C {lab_pin.sym} 540 270 0 1 {name=l16 lab=bottom}
C {lab_pin.sym} 540 300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 330 0 1 {name=l18 lab=vss}
T {bottom released after gate} 460 345 0 0 0.15 0.15 {}
T {GATE TRANSFER} -40 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=transfer}
C {lab_pin.sym} 20 570 0 1 {name=l20 lab=top}
C {lab_pin.sym} 20 600 0 1 {name=l21 lab=top}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=gate}
T {small, little kick on transfer} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 570 0 1 {name=l24 lab=gate}
C {lab_pin.sym} 280 600 0 1 {name=l25 lab=trk}
C {lab_pin.sym} 280 630 0 1 {name=l26 lab=trk}
T {cascode, well at trk} 200 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l27 lab=trk}
C {lab_pin.sym} 540 570 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l30 lab=transfer}
T {stiff transfer in hold} 460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 800 570 0 1 {name=l32 lab=transfer}
C {lab_pin.sym} 800 600 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=bottom}
T {starts the boost} 720 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 1060 570 0 1 {name=l36 lab=transfer}
C {lab_pin.sym} 1060 600 0 1 {name=l37 lab=bottom}
C {lab_pin.sym} 1060 630 0 1 {name=l38 lab=in}
T {transfer tracks input} 980 645 0 0 0.15 0.15 {}
T {SAMPLING SWITCHES} -40 780 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 20 870 0 1 {name=l40 lab=bottom}
C {lab_pin.sym} 20 900 0 1 {name=l41 lab=bottom}
C {lab_pin.sym} 20 930 0 1 {name=l42 lab=in}
T {bottom plate to input} -60 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M11 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 900 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 280 870 0 1 {name=l44 lab=out}
C {lab_pin.sym} 280 900 0 1 {name=l45 lab=bottom}
C {lab_pin.sym} 280 930 0 1 {name=l46 lab=in}
T {settles 1 kOhm step in track} 200 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 900 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 540 870 0 1 {name=l48 lab=plate}
C {lab_pin.sym} 540 900 0 1 {name=l49 lab=bottom}
C {lab_pin.sym} 540 930 0 1 {name=l50 lab=out}
T {joins sampled plate} 460 945 0 0 0.15 0.15 {}
T {Devices with body at bottom sit in an isolated p-well, M6 in one at trk.} -40 990 0 0 0.2 0.2 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=plate}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=trk}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=vss}
