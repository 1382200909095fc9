v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -40 -760 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -640 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -610 0 1 {name=l4 lab=en_n}
T {local inverter} -60 -595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -520 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -550 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} 20 -490 0 1 {name=l8 lab=vss}
T {local inverter} -60 -475 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -640 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} 220 -640 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -670 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -610 0 1 {name=l12 lab=power_on}
T {drives the switch gate} 140 -595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -520 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l13 lab=en_n}
C {lab_pin.sym} 220 -520 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 220 -550 0 1 {name=l15 lab=power_on}
C {lab_pin.sym} 220 -490 0 1 {name=l16 lab=vss}
T {drives the switch gate} 140 -475 0 0 0.15 0.15 {}
T {POWER SWITCH} 360 -760 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -640 0 0 {name=M5 W=10800 L=0.15 nf=1080 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -640 0 0 {name=l17 lab=power_on}
C {lab_pin.sym} 420 -640 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 -670 0 1 {name=l19 lab=string_bottom}
C {lab_pin.sym} 420 -610 0 1 {name=l20 lab=vrefn}
T {0.24 ohm at ss, so the string current moves tap 1 by 0.03 LSB} 340 -595 0 0 0.15 0.15 {}
T {Tap 0 is taken at the vrefn pin, so the switch drop never reaches it.} 340 -560 0 0 0.2 0.2 {}
T {STRING} -40 -400 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 -330 0 1 {name=l21 lab=tap1}
C {lab_pin.sym} 0 -270 0 1 {name=l22 lab=string_bottom}
C {lab_pin.sym} -20 -300 0 0 {name=l23 lab=vss}
T {64 ohm, 2 kOhm string} -60 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 120 -300 0 0 {name=R2 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 120 -330 0 1 {name=l24 lab=tap2}
C {lab_pin.sym} 120 -270 0 1 {name=l25 lab=tap1}
C {lab_pin.sym} 100 -300 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=R3 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 240 -330 0 1 {name=l27 lab=tap3}
C {lab_pin.sym} 240 -270 0 1 {name=l28 lab=tap2}
C {lab_pin.sym} 220 -300 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -300 0 0 {name=R4 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 360 -330 0 1 {name=l30 lab=tap4}
C {lab_pin.sym} 360 -270 0 1 {name=l31 lab=tap3}
C {lab_pin.sym} 340 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=R5 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 480 -330 0 1 {name=l33 lab=tap5}
C {lab_pin.sym} 480 -270 0 1 {name=l34 lab=tap4}
C {lab_pin.sym} 460 -300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R6 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 600 -330 0 1 {name=l36 lab=tap6}
C {lab_pin.sym} 600 -270 0 1 {name=l37 lab=tap5}
C {lab_pin.sym} 580 -300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -300 0 0 {name=R7 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 720 -330 0 1 {name=l39 lab=tap7}
C {lab_pin.sym} 720 -270 0 1 {name=l40 lab=tap6}
C {lab_pin.sym} 700 -300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -300 0 0 {name=R8 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 840 -330 0 1 {name=l42 lab=tap8}
C {lab_pin.sym} 840 -270 0 1 {name=l43 lab=tap7}
C {lab_pin.sym} 820 -300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 -300 0 0 {name=R9 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 960 -330 0 1 {name=l45 lab=tap9}
C {lab_pin.sym} 960 -270 0 1 {name=l46 lab=tap8}
C {lab_pin.sym} 940 -300 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -300 0 0 {name=R10 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1080 -330 0 1 {name=l48 lab=tap10}
C {lab_pin.sym} 1080 -270 0 1 {name=l49 lab=tap9}
C {lab_pin.sym} 1060 -300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R11 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1200 -330 0 1 {name=l51 lab=tap11}
C {lab_pin.sym} 1200 -270 0 1 {name=l52 lab=tap10}
C {lab_pin.sym} 1180 -300 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -300 0 0 {name=R12 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1320 -330 0 1 {name=l54 lab=tap12}
C {lab_pin.sym} 1320 -270 0 1 {name=l55 lab=tap11}
C {lab_pin.sym} 1300 -300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 0 0 {name=R13 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1440 -330 0 1 {name=l57 lab=tap13}
C {lab_pin.sym} 1440 -270 0 1 {name=l58 lab=tap12}
C {lab_pin.sym} 1420 -300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -300 0 0 {name=R14 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1560 -330 0 1 {name=l60 lab=tap14}
C {lab_pin.sym} 1560 -270 0 1 {name=l61 lab=tap13}
C {lab_pin.sym} 1540 -300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -300 0 0 {name=R15 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1680 -330 0 1 {name=l63 lab=tap15}
C {lab_pin.sym} 1680 -270 0 1 {name=l64 lab=tap14}
C {lab_pin.sym} 1660 -300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=R16 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1800 -330 0 1 {name=l66 lab=tap16}
C {lab_pin.sym} 1800 -270 0 1 {name=l67 lab=tap15}
C {lab_pin.sym} 1780 -300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=R17 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 -170 0 1 {name=l69 lab=tap17}
C {lab_pin.sym} 0 -110 0 1 {name=l70 lab=tap16}
C {lab_pin.sym} -20 -140 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -140 0 0 {name=R18 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 120 -170 0 1 {name=l72 lab=tap18}
C {lab_pin.sym} 120 -110 0 1 {name=l73 lab=tap17}
C {lab_pin.sym} 100 -140 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -140 0 0 {name=R19 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 240 -170 0 1 {name=l75 lab=tap19}
C {lab_pin.sym} 240 -110 0 1 {name=l76 lab=tap18}
C {lab_pin.sym} 220 -140 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -140 0 0 {name=R20 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 360 -170 0 1 {name=l78 lab=tap20}
C {lab_pin.sym} 360 -110 0 1 {name=l79 lab=tap19}
C {lab_pin.sym} 340 -140 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -140 0 0 {name=R21 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 480 -170 0 1 {name=l81 lab=tap21}
C {lab_pin.sym} 480 -110 0 1 {name=l82 lab=tap20}
C {lab_pin.sym} 460 -140 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -140 0 0 {name=R22 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 600 -170 0 1 {name=l84 lab=tap22}
C {lab_pin.sym} 600 -110 0 1 {name=l85 lab=tap21}
C {lab_pin.sym} 580 -140 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -140 0 0 {name=R23 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 720 -170 0 1 {name=l87 lab=tap23}
C {lab_pin.sym} 720 -110 0 1 {name=l88 lab=tap22}
C {lab_pin.sym} 700 -140 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -140 0 0 {name=R24 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 840 -170 0 1 {name=l90 lab=tap24}
C {lab_pin.sym} 840 -110 0 1 {name=l91 lab=tap23}
C {lab_pin.sym} 820 -140 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 -140 0 0 {name=R25 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 960 -170 0 1 {name=l93 lab=tap25}
C {lab_pin.sym} 960 -110 0 1 {name=l94 lab=tap24}
C {lab_pin.sym} 940 -140 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -140 0 0 {name=R26 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1080 -170 0 1 {name=l96 lab=tap26}
C {lab_pin.sym} 1080 -110 0 1 {name=l97 lab=tap25}
C {lab_pin.sym} 1060 -140 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -140 0 0 {name=R27 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1200 -170 0 1 {name=l99 lab=tap27}
C {lab_pin.sym} 1200 -110 0 1 {name=l100 lab=tap26}
C {lab_pin.sym} 1180 -140 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -140 0 0 {name=R28 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1320 -170 0 1 {name=l102 lab=tap28}
C {lab_pin.sym} 1320 -110 0 1 {name=l103 lab=tap27}
C {lab_pin.sym} 1300 -140 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -140 0 0 {name=R29 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1440 -170 0 1 {name=l105 lab=tap29}
C {lab_pin.sym} 1440 -110 0 1 {name=l106 lab=tap28}
C {lab_pin.sym} 1420 -140 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -140 0 0 {name=R30 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1560 -170 0 1 {name=l108 lab=tap30}
C {lab_pin.sym} 1560 -110 0 1 {name=l109 lab=tap29}
C {lab_pin.sym} 1540 -140 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -140 0 0 {name=R31 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1680 -170 0 1 {name=l111 lab=tap31}
C {lab_pin.sym} 1680 -110 0 1 {name=l112 lab=tap30}
C {lab_pin.sym} 1660 -140 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -140 0 0 {name=R32 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1800 -170 0 1 {name=l114 lab=vrefp}
C {lab_pin.sym} 1800 -110 0 1 {name=l115 lab=tap31}
C {lab_pin.sym} 1780 -140 0 0 {name=l116 lab=vss}
T {TAP SWITCHES} -40 0 0 0 0.35 0.35 {}
C {tap_switch.sym} 0 120 0 0 {name=x1}
C {lab_pin.sym} -100 120 0 0 {name=l117 lab=vrefn}
C {lab_pin.sym} 100 120 0 1 {name=l118 lab=cal_bus}
C {lab_pin.sym} -100 140 0 0 {name=l119 lab=sel0}
C {lab_pin.sym} -100 160 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} -100 180 0 0 {name=l121 lab=vss}
C {tap_switch.sym} 300 120 0 0 {name=x2}
C {lab_pin.sym} 200 120 0 0 {name=l122 lab=tap1}
C {lab_pin.sym} 400 120 0 1 {name=l123 lab=cal_bus}
C {lab_pin.sym} 200 140 0 0 {name=l124 lab=sel1}
C {lab_pin.sym} 200 160 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 200 180 0 0 {name=l126 lab=vss}
C {tap_switch.sym} 600 120 0 0 {name=x3}
C {lab_pin.sym} 500 120 0 0 {name=l127 lab=tap2}
C {lab_pin.sym} 700 120 0 1 {name=l128 lab=cal_bus}
C {lab_pin.sym} 500 140 0 0 {name=l129 lab=sel2}
C {lab_pin.sym} 500 160 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 500 180 0 0 {name=l131 lab=vss}
C {tap_switch.sym} 900 120 0 0 {name=x4}
C {lab_pin.sym} 800 120 0 0 {name=l132 lab=tap3}
C {lab_pin.sym} 1000 120 0 1 {name=l133 lab=cal_bus}
C {lab_pin.sym} 800 140 0 0 {name=l134 lab=sel3}
C {lab_pin.sym} 800 160 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 800 180 0 0 {name=l136 lab=vss}
C {tap_switch.sym} 1200 120 0 0 {name=x5}
C {lab_pin.sym} 1100 120 0 0 {name=l137 lab=tap4}
C {lab_pin.sym} 1300 120 0 1 {name=l138 lab=cal_bus}
C {lab_pin.sym} 1100 140 0 0 {name=l139 lab=sel4}
C {lab_pin.sym} 1100 160 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1100 180 0 0 {name=l141 lab=vss}
C {tap_switch.sym} 1500 120 0 0 {name=x6}
C {lab_pin.sym} 1400 120 0 0 {name=l142 lab=tap5}
C {lab_pin.sym} 1600 120 0 1 {name=l143 lab=cal_bus}
C {lab_pin.sym} 1400 140 0 0 {name=l144 lab=sel5}
C {lab_pin.sym} 1400 160 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1400 180 0 0 {name=l146 lab=vss}
C {tap_switch.sym} 1800 120 0 0 {name=x7}
C {lab_pin.sym} 1700 120 0 0 {name=l147 lab=tap6}
C {lab_pin.sym} 1900 120 0 1 {name=l148 lab=cal_bus}
C {lab_pin.sym} 1700 140 0 0 {name=l149 lab=sel6}
C {lab_pin.sym} 1700 160 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1700 180 0 0 {name=l151 lab=vss}
C {tap_switch.sym} 2100 120 0 0 {name=x8}
C {lab_pin.sym} 2000 120 0 0 {name=l152 lab=tap7}
C {lab_pin.sym} 2200 120 0 1 {name=l153 lab=cal_bus}
C {lab_pin.sym} 2000 140 0 0 {name=l154 lab=sel7}
C {lab_pin.sym} 2000 160 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2000 180 0 0 {name=l156 lab=vss}
C {tap_switch.sym} 2400 120 0 0 {name=x9}
C {lab_pin.sym} 2300 120 0 0 {name=l157 lab=tap8}
C {lab_pin.sym} 2500 120 0 1 {name=l158 lab=cal_bus}
C {lab_pin.sym} 2300 140 0 0 {name=l159 lab=sel8}
C {lab_pin.sym} 2300 160 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 2300 180 0 0 {name=l161 lab=vss}
C {tap_switch.sym} 2700 120 0 0 {name=x10}
C {lab_pin.sym} 2600 120 0 0 {name=l162 lab=tap9}
C {lab_pin.sym} 2800 120 0 1 {name=l163 lab=cal_bus}
C {lab_pin.sym} 2600 140 0 0 {name=l164 lab=sel9}
C {lab_pin.sym} 2600 160 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2600 180 0 0 {name=l166 lab=vss}
C {tap_switch.sym} 3000 120 0 0 {name=x11}
C {lab_pin.sym} 2900 120 0 0 {name=l167 lab=tap10}
C {lab_pin.sym} 3100 120 0 1 {name=l168 lab=cal_bus}
C {lab_pin.sym} 2900 140 0 0 {name=l169 lab=sel10}
C {lab_pin.sym} 2900 160 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 2900 180 0 0 {name=l171 lab=vss}
C {tap_switch.sym} 0 320 0 0 {name=x12}
C {lab_pin.sym} -100 320 0 0 {name=l172 lab=tap11}
C {lab_pin.sym} 100 320 0 1 {name=l173 lab=cal_bus}
C {lab_pin.sym} -100 340 0 0 {name=l174 lab=sel11}
C {lab_pin.sym} -100 360 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -100 380 0 0 {name=l176 lab=vss}
C {tap_switch.sym} 300 320 0 0 {name=x13}
C {lab_pin.sym} 200 320 0 0 {name=l177 lab=tap12}
C {lab_pin.sym} 400 320 0 1 {name=l178 lab=cal_bus}
C {lab_pin.sym} 200 340 0 0 {name=l179 lab=sel12}
C {lab_pin.sym} 200 360 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 200 380 0 0 {name=l181 lab=vss}
C {tap_switch.sym} 600 320 0 0 {name=x14}
C {lab_pin.sym} 500 320 0 0 {name=l182 lab=tap13}
C {lab_pin.sym} 700 320 0 1 {name=l183 lab=cal_bus}
C {lab_pin.sym} 500 340 0 0 {name=l184 lab=sel13}
C {lab_pin.sym} 500 360 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l186 lab=vss}
C {tap_switch.sym} 900 320 0 0 {name=x15}
C {lab_pin.sym} 800 320 0 0 {name=l187 lab=tap14}
C {lab_pin.sym} 1000 320 0 1 {name=l188 lab=cal_bus}
C {lab_pin.sym} 800 340 0 0 {name=l189 lab=sel14}
C {lab_pin.sym} 800 360 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 800 380 0 0 {name=l191 lab=vss}
C {tap_switch.sym} 1200 320 0 0 {name=x16}
C {lab_pin.sym} 1100 320 0 0 {name=l192 lab=tap15}
C {lab_pin.sym} 1300 320 0 1 {name=l193 lab=cal_bus}
C {lab_pin.sym} 1100 340 0 0 {name=l194 lab=sel15}
C {lab_pin.sym} 1100 360 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1100 380 0 0 {name=l196 lab=vss}
C {tap_switch.sym} 1500 320 0 0 {name=x17}
C {lab_pin.sym} 1400 320 0 0 {name=l197 lab=tap16}
C {lab_pin.sym} 1600 320 0 1 {name=l198 lab=cal_bus}
C {lab_pin.sym} 1400 340 0 0 {name=l199 lab=sel16}
C {lab_pin.sym} 1400 360 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1400 380 0 0 {name=l201 lab=vss}
C {tap_switch.sym} 1800 320 0 0 {name=x18}
C {lab_pin.sym} 1700 320 0 0 {name=l202 lab=tap17}
C {lab_pin.sym} 1900 320 0 1 {name=l203 lab=cal_bus}
C {lab_pin.sym} 1700 340 0 0 {name=l204 lab=sel17}
C {lab_pin.sym} 1700 360 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1700 380 0 0 {name=l206 lab=vss}
C {tap_switch.sym} 2100 320 0 0 {name=x19}
C {lab_pin.sym} 2000 320 0 0 {name=l207 lab=tap18}
C {lab_pin.sym} 2200 320 0 1 {name=l208 lab=cal_bus}
C {lab_pin.sym} 2000 340 0 0 {name=l209 lab=sel18}
C {lab_pin.sym} 2000 360 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 2000 380 0 0 {name=l211 lab=vss}
C {tap_switch.sym} 2400 320 0 0 {name=x20}
C {lab_pin.sym} 2300 320 0 0 {name=l212 lab=tap19}
C {lab_pin.sym} 2500 320 0 1 {name=l213 lab=cal_bus}
C {lab_pin.sym} 2300 340 0 0 {name=l214 lab=sel19}
C {lab_pin.sym} 2300 360 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2300 380 0 0 {name=l216 lab=vss}
C {tap_switch.sym} 2700 320 0 0 {name=x21}
C {lab_pin.sym} 2600 320 0 0 {name=l217 lab=tap20}
C {lab_pin.sym} 2800 320 0 1 {name=l218 lab=cal_bus}
C {lab_pin.sym} 2600 340 0 0 {name=l219 lab=sel20}
C {lab_pin.sym} 2600 360 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2600 380 0 0 {name=l221 lab=vss}
C {tap_switch.sym} 3000 320 0 0 {name=x22}
C {lab_pin.sym} 2900 320 0 0 {name=l222 lab=tap21}
C {lab_pin.sym} 3100 320 0 1 {name=l223 lab=cal_bus}
C {lab_pin.sym} 2900 340 0 0 {name=l224 lab=sel21}
C {lab_pin.sym} 2900 360 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2900 380 0 0 {name=l226 lab=vss}
C {tap_switch.sym} 0 520 0 0 {name=x23}
C {lab_pin.sym} -100 520 0 0 {name=l227 lab=tap22}
C {lab_pin.sym} 100 520 0 1 {name=l228 lab=cal_bus}
C {lab_pin.sym} -100 540 0 0 {name=l229 lab=sel22}
C {lab_pin.sym} -100 560 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} -100 580 0 0 {name=l231 lab=vss}
C {tap_switch.sym} 300 520 0 0 {name=x24}
C {lab_pin.sym} 200 520 0 0 {name=l232 lab=tap23}
C {lab_pin.sym} 400 520 0 1 {name=l233 lab=cal_bus}
C {lab_pin.sym} 200 540 0 0 {name=l234 lab=sel23}
C {lab_pin.sym} 200 560 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 200 580 0 0 {name=l236 lab=vss}
C {tap_switch.sym} 600 520 0 0 {name=x25}
C {lab_pin.sym} 500 520 0 0 {name=l237 lab=tap24}
C {lab_pin.sym} 700 520 0 1 {name=l238 lab=cal_bus}
C {lab_pin.sym} 500 540 0 0 {name=l239 lab=sel24}
C {lab_pin.sym} 500 560 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 500 580 0 0 {name=l241 lab=vss}
C {tap_switch.sym} 900 520 0 0 {name=x26}
C {lab_pin.sym} 800 520 0 0 {name=l242 lab=tap25}
C {lab_pin.sym} 1000 520 0 1 {name=l243 lab=cal_bus}
C {lab_pin.sym} 800 540 0 0 {name=l244 lab=sel25}
C {lab_pin.sym} 800 560 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 800 580 0 0 {name=l246 lab=vss}
C {tap_switch.sym} 1200 520 0 0 {name=x27}
C {lab_pin.sym} 1100 520 0 0 {name=l247 lab=tap26}
C {lab_pin.sym} 1300 520 0 1 {name=l248 lab=cal_bus}
C {lab_pin.sym} 1100 540 0 0 {name=l249 lab=sel26}
C {lab_pin.sym} 1100 560 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1100 580 0 0 {name=l251 lab=vss}
C {tap_switch.sym} 1500 520 0 0 {name=x28}
C {lab_pin.sym} 1400 520 0 0 {name=l252 lab=tap27}
C {lab_pin.sym} 1600 520 0 1 {name=l253 lab=cal_bus}
C {lab_pin.sym} 1400 540 0 0 {name=l254 lab=sel27}
C {lab_pin.sym} 1400 560 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1400 580 0 0 {name=l256 lab=vss}
C {tap_switch.sym} 1800 520 0 0 {name=x29}
C {lab_pin.sym} 1700 520 0 0 {name=l257 lab=tap28}
C {lab_pin.sym} 1900 520 0 1 {name=l258 lab=cal_bus}
C {lab_pin.sym} 1700 540 0 0 {name=l259 lab=sel28}
C {lab_pin.sym} 1700 560 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 1700 580 0 0 {name=l261 lab=vss}
C {tap_switch.sym} 2100 520 0 0 {name=x30}
C {lab_pin.sym} 2000 520 0 0 {name=l262 lab=tap29}
C {lab_pin.sym} 2200 520 0 1 {name=l263 lab=cal_bus}
C {lab_pin.sym} 2000 540 0 0 {name=l264 lab=sel29}
C {lab_pin.sym} 2000 560 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 2000 580 0 0 {name=l266 lab=vss}
C {tap_switch.sym} 2400 520 0 0 {name=x31}
C {lab_pin.sym} 2300 520 0 0 {name=l267 lab=tap30}
C {lab_pin.sym} 2500 520 0 1 {name=l268 lab=cal_bus}
C {lab_pin.sym} 2300 540 0 0 {name=l269 lab=sel30}
C {lab_pin.sym} 2300 560 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 2300 580 0 0 {name=l271 lab=vss}
C {tap_switch.sym} 2700 520 0 0 {name=x32}
C {lab_pin.sym} 2600 520 0 0 {name=l272 lab=tap31}
C {lab_pin.sym} 2800 520 0 1 {name=l273 lab=cal_bus}
C {lab_pin.sym} 2600 540 0 0 {name=l274 lab=sel31}
C {lab_pin.sym} 2600 560 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2600 580 0 0 {name=l276 lab=vss}
C {tap_switch.sym} 3000 520 0 0 {name=x33}
C {lab_pin.sym} 2900 520 0 0 {name=l277 lab=vrefp}
C {lab_pin.sym} 3100 520 0 1 {name=l278 lab=cal_bus}
C {lab_pin.sym} 2900 540 0 0 {name=l279 lab=sel32}
C {lab_pin.sym} 2900 560 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 2900 580 0 0 {name=l281 lab=vss}
C {capa.sym} 3400 120 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3400 90 0 1 {name=l282 lab=cal_bus}
C {lab_pin.sym} 3400 150 0 1 {name=l283 lab=vss}
T {wire estimate} 3340 165 0 0 0.15 0.15 {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -680 0 0 {name=p3 lab=cal_bus}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=sel0}
C {ipin.sym} -400 -560 0 0 {name=p6 lab=sel1}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=sel2}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=sel3}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=sel4}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=sel5}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=sel6}
C {ipin.sym} -400 -320 0 0 {name=p12 lab=sel7}
C {ipin.sym} -400 -280 0 0 {name=p13 lab=sel8}
C {ipin.sym} -400 -240 0 0 {name=p14 lab=sel9}
C {ipin.sym} -400 -200 0 0 {name=p15 lab=sel10}
C {ipin.sym} -400 -160 0 0 {name=p16 lab=sel11}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=sel12}
C {ipin.sym} -400 -80 0 0 {name=p18 lab=sel13}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=sel14}
C {ipin.sym} -400 0 0 0 {name=p20 lab=sel15}
C {ipin.sym} -560 -760 0 0 {name=p21 lab=sel16}
C {ipin.sym} -560 -720 0 0 {name=p22 lab=sel17}
C {ipin.sym} -560 -680 0 0 {name=p23 lab=sel18}
C {ipin.sym} -560 -640 0 0 {name=p24 lab=sel19}
C {ipin.sym} -560 -600 0 0 {name=p25 lab=sel20}
C {ipin.sym} -560 -560 0 0 {name=p26 lab=sel21}
C {ipin.sym} -560 -520 0 0 {name=p27 lab=sel22}
C {ipin.sym} -560 -480 0 0 {name=p28 lab=sel23}
C {ipin.sym} -560 -440 0 0 {name=p29 lab=sel24}
C {ipin.sym} -560 -400 0 0 {name=p30 lab=sel25}
C {ipin.sym} -560 -360 0 0 {name=p31 lab=sel26}
C {ipin.sym} -560 -320 0 0 {name=p32 lab=sel27}
C {ipin.sym} -560 -280 0 0 {name=p33 lab=sel28}
C {ipin.sym} -560 -240 0 0 {name=p34 lab=sel29}
C {ipin.sym} -560 -200 0 0 {name=p35 lab=sel30}
C {ipin.sym} -560 -160 0 0 {name=p36 lab=sel31}
C {ipin.sym} -560 -120 0 0 {name=p37 lab=sel32}
C {iopin.sym} -560 -80 0 0 {name=p38 lab=vdd}
C {iopin.sym} -560 -40 0 0 {name=p39 lab=vss}
