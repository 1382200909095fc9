v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DELAY CELLS} -100 -420 0 0 0.3 0.3 {}
T {cell k drives ph(2k-1) and ph(2k); cell 1 and the feed-forward inverters of cell 2 read across the break, so their enables are rstb} -100 -390 0 0 0.15 0.15 {}
C {delay_cell.sym} 0 -200 0 0 {name=x1}
C {lab_pin.sym} -100 -290 0 0 {name=l1 lab=ph15}
C {lab_pin.sym} -100 -270 0 0 {name=l2 lab=ph16}
C {lab_pin.sym} -100 -250 0 0 {name=l3 lab=ph13}
C {lab_pin.sym} -100 -230 0 0 {name=l4 lab=ph14}
C {lab_pin.sym} -100 -210 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} -100 -190 0 0 {name=l6 lab=rst}
C {lab_pin.sym} -100 -170 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} -100 -150 0 0 {name=l8 lab=rst}
C {lab_pin.sym} -100 -130 0 0 {name=l9 lab=rst}
C {lab_pin.sym} -100 -110 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 100 -290 0 1 {name=l11 lab=ph1}
C {lab_pin.sym} 100 -270 0 1 {name=l12 lab=ph2}
C {lab_pin.sym} 100 -250 0 1 {name=l13 lab=vt}
C {lab_pin.sym} 100 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 100 -210 0 1 {name=l15 lab=vss}
C {delay_cell.sym} 450 -200 0 0 {name=x2}
C {lab_pin.sym} 350 -290 0 0 {name=l16 lab=ph2}
C {lab_pin.sym} 350 -270 0 0 {name=l17 lab=ph1}
C {lab_pin.sym} 350 -250 0 0 {name=l18 lab=ph15}
C {lab_pin.sym} 350 -230 0 0 {name=l19 lab=ph16}
C {lab_pin.sym} 350 -210 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 350 -190 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 350 -170 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 350 -150 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 350 -130 0 0 {name=l24 lab=rst}
C {lab_pin.sym} 350 -110 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 550 -290 0 1 {name=l26 lab=ph3}
C {lab_pin.sym} 550 -270 0 1 {name=l27 lab=ph4}
C {lab_pin.sym} 550 -250 0 1 {name=l28 lab=vt}
C {lab_pin.sym} 550 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 550 -210 0 1 {name=l30 lab=vss}
C {delay_cell.sym} 900 -200 0 0 {name=x3}
C {lab_pin.sym} 800 -290 0 0 {name=l31 lab=ph4}
C {lab_pin.sym} 800 -270 0 0 {name=l32 lab=ph3}
C {lab_pin.sym} 800 -250 0 0 {name=l33 lab=ph2}
C {lab_pin.sym} 800 -230 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 800 -210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 800 -190 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 800 -170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 -150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 -130 0 0 {name=l39 lab=rst}
C {lab_pin.sym} 800 -110 0 0 {name=l40 lab=rstb}
C {lab_pin.sym} 1000 -290 0 1 {name=l41 lab=ph5}
C {lab_pin.sym} 1000 -270 0 1 {name=l42 lab=ph6}
C {lab_pin.sym} 1000 -250 0 1 {name=l43 lab=vt}
C {lab_pin.sym} 1000 -230 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1000 -210 0 1 {name=l45 lab=vss}
C {delay_cell.sym} 1350 -200 0 0 {name=x4}
C {lab_pin.sym} 1250 -290 0 0 {name=l46 lab=ph6}
C {lab_pin.sym} 1250 -270 0 0 {name=l47 lab=ph5}
C {lab_pin.sym} 1250 -250 0 0 {name=l48 lab=ph4}
C {lab_pin.sym} 1250 -230 0 0 {name=l49 lab=ph3}
C {lab_pin.sym} 1250 -210 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1250 -190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1250 -170 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1250 -150 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1250 -130 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 1250 -110 0 0 {name=l55 lab=rstb}
C {lab_pin.sym} 1450 -290 0 1 {name=l56 lab=ph7}
C {lab_pin.sym} 1450 -270 0 1 {name=l57 lab=ph8}
C {lab_pin.sym} 1450 -250 0 1 {name=l58 lab=vt}
C {lab_pin.sym} 1450 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1450 -210 0 1 {name=l60 lab=vss}
C {delay_cell.sym} 0 120 0 0 {name=x5}
C {lab_pin.sym} -100 30 0 0 {name=l61 lab=ph8}
C {lab_pin.sym} -100 50 0 0 {name=l62 lab=ph7}
C {lab_pin.sym} -100 70 0 0 {name=l63 lab=ph6}
C {lab_pin.sym} -100 90 0 0 {name=l64 lab=ph5}
C {lab_pin.sym} -100 110 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -100 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -100 150 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -100 170 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -100 190 0 0 {name=l69 lab=rst}
C {lab_pin.sym} -100 210 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 100 30 0 1 {name=l71 lab=ph9}
C {lab_pin.sym} 100 50 0 1 {name=l72 lab=ph10}
C {lab_pin.sym} 100 70 0 1 {name=l73 lab=vt}
C {lab_pin.sym} 100 90 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 100 110 0 1 {name=l75 lab=vss}
C {delay_cell.sym} 450 120 0 0 {name=x6}
C {lab_pin.sym} 350 30 0 0 {name=l76 lab=ph10}
C {lab_pin.sym} 350 50 0 0 {name=l77 lab=ph9}
C {lab_pin.sym} 350 70 0 0 {name=l78 lab=ph8}
C {lab_pin.sym} 350 90 0 0 {name=l79 lab=ph7}
C {lab_pin.sym} 350 110 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 350 130 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 350 150 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 350 170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 350 190 0 0 {name=l84 lab=rst}
C {lab_pin.sym} 350 210 0 0 {name=l85 lab=rstb}
C {lab_pin.sym} 550 30 0 1 {name=l86 lab=ph11}
C {lab_pin.sym} 550 50 0 1 {name=l87 lab=ph12}
C {lab_pin.sym} 550 70 0 1 {name=l88 lab=vt}
C {lab_pin.sym} 550 90 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 550 110 0 1 {name=l90 lab=vss}
C {delay_cell.sym} 900 120 0 0 {name=x7}
C {lab_pin.sym} 800 30 0 0 {name=l91 lab=ph12}
C {lab_pin.sym} 800 50 0 0 {name=l92 lab=ph11}
C {lab_pin.sym} 800 70 0 0 {name=l93 lab=ph10}
C {lab_pin.sym} 800 90 0 0 {name=l94 lab=ph9}
C {lab_pin.sym} 800 110 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 800 150 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 800 170 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 800 190 0 0 {name=l99 lab=rst}
C {lab_pin.sym} 800 210 0 0 {name=l100 lab=rstb}
C {lab_pin.sym} 1000 30 0 1 {name=l101 lab=ph13}
C {lab_pin.sym} 1000 50 0 1 {name=l102 lab=ph14}
C {lab_pin.sym} 1000 70 0 1 {name=l103 lab=vt}
C {lab_pin.sym} 1000 90 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1000 110 0 1 {name=l105 lab=vss}
C {delay_cell.sym} 1350 120 0 0 {name=x8}
C {lab_pin.sym} 1250 30 0 0 {name=l106 lab=ph14}
C {lab_pin.sym} 1250 50 0 0 {name=l107 lab=ph13}
C {lab_pin.sym} 1250 70 0 0 {name=l108 lab=ph12}
C {lab_pin.sym} 1250 90 0 0 {name=l109 lab=ph11}
C {lab_pin.sym} 1250 110 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1250 130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1250 150 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1250 170 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1250 190 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 1250 210 0 0 {name=l115 lab=rstb}
C {lab_pin.sym} 1450 30 0 1 {name=l116 lab=ph15}
C {lab_pin.sym} 1450 50 0 1 {name=l117 lab=ph16}
C {lab_pin.sym} 1450 70 0 1 {name=l118 lab=vt}
C {lab_pin.sym} 1450 90 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1450 110 0 1 {name=l120 lab=vss}
T {TAIL} -100 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M1 W=34 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l121 lab=vt}
C {lab_pin.sym} -20 480 0 0 {name=l122 lab=vg}
C {lab_pin.sym} 20 510 0 1 {name=l123 lab=vs}
C {lab_pin.sym} 20 480 0 1 {name=l124 lab=vss}
T {LVT for overdrive at the bottom when ss cold, wide for low Vdsat} 70 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 600 0 0 {name=R1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 570 0 1 {name=l125 lab=vs}
C {lab_pin.sym} 20 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 0 600 0 0 {name=l127 lab=vss}
T {light degeneration, 0.97 kOhm at tt} 50 590 0 0 0.15 0.15 {}
T {ADAPTIVE RESET} 400 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 380 480 0 0 {name=l129 lab=vdg}
C {lab_pin.sym} 420 510 0 1 {name=l130 lab=vt}
C {lab_pin.sym} 420 480 0 1 {name=l131 lab=vdd}
T {diode matches the running tail level} 470 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l132 lab=vdg}
C {lab_pin.sym} 380 600 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 420 630 0 1 {name=l134 lab=vt}
C {lab_pin.sym} 420 600 0 1 {name=l135 lab=vss}
T {gate to drain in reset} 470 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l136 lab=vdg}
C {lab_pin.sym} 540 600 0 0 {name=l137 lab=rstb}
C {lab_pin.sym} 580 630 0 1 {name=l138 lab=vt}
C {lab_pin.sym} 580 600 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 480 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 580 510 0 1 {name=l142 lab=vdg}
C {lab_pin.sym} 580 480 0 1 {name=l143 lab=vdd}
T {holds the diode off while running} 630 470 0 0 0.15 0.15 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=vg}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=rstb}
C {opin.sym} -400 -360 0 0 {name=p4 lab=ph1}
C {opin.sym} -400 -340 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 -320 0 0 {name=p6 lab=ph3}
C {opin.sym} -400 -300 0 0 {name=p7 lab=ph4}
C {opin.sym} -400 -280 0 0 {name=p8 lab=ph5}
C {opin.sym} -400 -260 0 0 {name=p9 lab=ph6}
C {opin.sym} -400 -240 0 0 {name=p10 lab=ph7}
C {opin.sym} -400 -220 0 0 {name=p11 lab=ph8}
C {opin.sym} -400 -200 0 0 {name=p12 lab=ph9}
C {opin.sym} -400 -180 0 0 {name=p13 lab=ph10}
C {opin.sym} -400 -160 0 0 {name=p14 lab=ph11}
C {opin.sym} -400 -140 0 0 {name=p15 lab=ph12}
C {opin.sym} -400 -120 0 0 {name=p16 lab=ph13}
C {opin.sym} -400 -100 0 0 {name=p17 lab=ph14}
C {opin.sym} -400 -80 0 0 {name=p18 lab=ph15}
C {opin.sym} -400 -60 0 0 {name=p19 lab=ph16}
C {iopin.sym} -400 -40 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p21 lab=vss}
