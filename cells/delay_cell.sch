v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ODD OUTPUT} -40 -80 0 0 0.3 0.3 {}
T {main and feed-forward inverters; the enable devices open the ring at its break in reset} -40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=21.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lkb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=om_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable, 8x input, off the output node} 70 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 W=2.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=om_p}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=mo}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=o}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {3x NMOS, slow PMOS at ss cold} 70 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 W=0.9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=o}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=mo}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=om_n}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {LVT keeps the tail node high enough for the tail to stay saturated} 70 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M4 W=5.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=om_n}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=lk}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vt}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 W=18 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=fkb}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=of_p}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {enable, 8x input, off the output node} 470 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M6 W=2.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=of_p}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=fo}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=o}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=vdd}
T {3x NMOS, slow PMOS at ss cold} 470 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M7 W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=o}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=fo}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=of_n}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
T {feed-forward at 0.83 of the main inverter} 470 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M8 W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=of_n}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=fk}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vt}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=o}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vt}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {reset to tail, minimum} 870 190 0 0 0.15 0.15 {}
T {EVEN OUTPUT} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M10 W=21.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=lkb}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=em_p}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 W=2.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=em_p}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=me}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=e}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M12 W=0.9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=e}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=me}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=em_n}
C {lab_pin.sym} 20 700 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M13 W=5.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=em_n}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=lk}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=vt}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M14 W=18 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=fkb}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=ef_p}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M15 W=2.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l57 lab=ef_p}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=fe}
C {lab_pin.sym} 420 630 0 1 {name=l59 lab=e}
C {lab_pin.sym} 420 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M16 W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l61 lab=e}
C {lab_pin.sym} 380 700 0 0 {name=l62 lab=fe}
C {lab_pin.sym} 420 730 0 1 {name=l63 lab=ef_n}
C {lab_pin.sym} 420 700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M17 W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=ef_n}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=fk}
C {lab_pin.sym} 420 830 0 1 {name=l67 lab=vt}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=e}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=vdd}
T {reset to VDD, minimum} 870 590 0 0 0.15 0.15 {}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=mo}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=me}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=fo}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=fe}
C {ipin.sym} -400 0 0 0 {name=p5 lab=lk}
C {ipin.sym} -400 20 0 0 {name=p6 lab=lkb}
C {ipin.sym} -400 40 0 0 {name=p7 lab=fk}
C {ipin.sym} -400 60 0 0 {name=p8 lab=fkb}
C {ipin.sym} -400 80 0 0 {name=p9 lab=rst}
C {ipin.sym} -400 100 0 0 {name=p10 lab=rstb}
C {opin.sym} -400 120 0 0 {name=p11 lab=o}
C {opin.sym} -400 140 0 0 {name=p12 lab=e}
C {iopin.sym} -400 160 0 0 {name=p13 lab=vt}
C {iopin.sym} -400 180 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p15 lab=vss}
