v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=ph1}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=ph2}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=ph3}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=ph4}
C {ipin.sym} -1200 -440 0 0 {name=p5 lab=ph5}
C {ipin.sym} -1200 -400 0 0 {name=p6 lab=ph6}
C {ipin.sym} -1200 -360 0 0 {name=p7 lab=ph7}
C {ipin.sym} -1200 -320 0 0 {name=p8 lab=ph8}
C {ipin.sym} -1200 -280 0 0 {name=p9 lab=ph9}
C {ipin.sym} -1200 -240 0 0 {name=p10 lab=ph10}
C {ipin.sym} -1200 -200 0 0 {name=p11 lab=ph11}
C {ipin.sym} -1200 -160 0 0 {name=p12 lab=ph12}
C {ipin.sym} -1200 -120 0 0 {name=p13 lab=ph13}
C {ipin.sym} -1200 -80 0 0 {name=p14 lab=ph14}
C {ipin.sym} -1200 -40 0 0 {name=p15 lab=ph15}
C {ipin.sym} -1200 0 0 0 {name=p16 lab=ph16}
C {ipin.sym} -1200 40 0 0 {name=p17 lab=en}
C {ipin.sym} -1200 80 0 0 {name=p18 lab=clr}
C {opin.sym} -1200 120 0 0 {name=p19 lab=ca0}
C {opin.sym} -1200 160 0 0 {name=p20 lab=ca1}
C {opin.sym} -1200 200 0 0 {name=p21 lab=ca2}
C {opin.sym} -1200 240 0 0 {name=p22 lab=ca3}
C {opin.sym} -1200 280 0 0 {name=p23 lab=ca4}
C {opin.sym} -1200 320 0 0 {name=p24 lab=ca5}
C {opin.sym} -1200 360 0 0 {name=p25 lab=ca6}
C {opin.sym} -1200 400 0 0 {name=p26 lab=cb0}
C {opin.sym} -1200 440 0 0 {name=p27 lab=cb1}
C {opin.sym} -1200 480 0 0 {name=p28 lab=cb2}
C {opin.sym} -1200 520 0 0 {name=p29 lab=cb3}
C {opin.sym} -1200 560 0 0 {name=p30 lab=cb4}
C {opin.sym} -1200 600 0 0 {name=p31 lab=cb5}
C {opin.sym} -1200 640 0 0 {name=p32 lab=cb6}
C {iopin.sym} -1200 680 0 0 {name=p33 lab=vdd}
C {iopin.sym} -1200 720 0 0 {name=p34 lab=vss}
T {PHASE SENSE AND EQUAL LOADS} -480 -1010 0 0 0.4 0.4 {}
C {phase_sense.sym} -400 -900 0 0 {name=x1}
C {lab_pin.sym} -480 -900 0 1 {name=l1 lab=ph1}
C {lab_pin.sym} -480 -880 0 1 {name=l2 lab=ph2}
C {lab_pin.sym} -480 -860 0 1 {name=l3 lab=sense_en}
C {lab_pin.sym} -480 -840 0 1 {name=l4 lab=clr}
C {lab_pin.sym} -320 -900 0 0 {name=l5 lab=mirror_p}
C {lab_pin.sym} -320 -880 0 0 {name=l6 lab=mirror_n}
C {lab_pin.sym} -480 -820 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -480 -800 0 1 {name=l8 lab=vss}
T {reads ph1 against ph2} -460 -750 0 0 0.2 0.2 {}
C {phase_sense.sym} -80 -900 0 0 {name=x2}
C {lab_pin.sym} -160 -900 0 1 {name=l9 lab=ph3}
C {lab_pin.sym} -160 -880 0 1 {name=l10 lab=ph4}
C {lab_pin.sym} -160 -860 0 1 {name=l11 lab=sense_en}
C {lab_pin.sym} -160 -840 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 0 -900 0 0 {name=l13 lab=dummy_p2}
C {lab_pin.sym} 0 -880 0 0 {name=l14 lab=dummy_n2}
C {lab_pin.sym} -160 -820 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -160 -800 0 1 {name=l16 lab=vss}
T {dummy, same load on ph3 and ph4} -140 -750 0 0 0.2 0.2 {}
C {phase_sense.sym} 240 -900 0 0 {name=x3}
C {lab_pin.sym} 160 -900 0 1 {name=l17 lab=ph5}
C {lab_pin.sym} 160 -880 0 1 {name=l18 lab=ph6}
C {lab_pin.sym} 160 -860 0 1 {name=l19 lab=sense_en}
C {lab_pin.sym} 160 -840 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 -900 0 0 {name=l21 lab=dummy_p3}
C {lab_pin.sym} 320 -880 0 0 {name=l22 lab=dummy_n3}
C {lab_pin.sym} 160 -820 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 160 -800 0 1 {name=l24 lab=vss}
T {dummy, same load on ph5 and ph6} 180 -750 0 0 0.2 0.2 {}
C {phase_sense.sym} 560 -900 0 0 {name=x4}
C {lab_pin.sym} 480 -900 0 1 {name=l25 lab=ph7}
C {lab_pin.sym} 480 -880 0 1 {name=l26 lab=ph8}
C {lab_pin.sym} 480 -860 0 1 {name=l27 lab=sense_en}
C {lab_pin.sym} 480 -840 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 640 -900 0 0 {name=l29 lab=dummy_p4}
C {lab_pin.sym} 640 -880 0 0 {name=l30 lab=dummy_n4}
C {lab_pin.sym} 480 -820 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 480 -800 0 1 {name=l32 lab=vss}
T {dummy, same load on ph7 and ph8} 500 -750 0 0 0.2 0.2 {}
C {phase_sense.sym} -400 -640 0 0 {name=x5}
C {lab_pin.sym} -480 -640 0 1 {name=l33 lab=ph9}
C {lab_pin.sym} -480 -620 0 1 {name=l34 lab=ph10}
C {lab_pin.sym} -480 -600 0 1 {name=l35 lab=sense_en}
C {lab_pin.sym} -480 -580 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -320 -640 0 0 {name=l37 lab=dummy_p5}
C {lab_pin.sym} -320 -620 0 0 {name=l38 lab=dummy_n5}
C {lab_pin.sym} -480 -560 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -480 -540 0 1 {name=l40 lab=vss}
T {dummy, same load on ph9 and ph10} -460 -490 0 0 0.2 0.2 {}
C {phase_sense.sym} -80 -640 0 0 {name=x6}
C {lab_pin.sym} -160 -640 0 1 {name=l41 lab=ph11}
C {lab_pin.sym} -160 -620 0 1 {name=l42 lab=ph12}
C {lab_pin.sym} -160 -600 0 1 {name=l43 lab=sense_en}
C {lab_pin.sym} -160 -580 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 0 -640 0 0 {name=l45 lab=dummy_p6}
C {lab_pin.sym} 0 -620 0 0 {name=l46 lab=dummy_n6}
C {lab_pin.sym} -160 -560 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -160 -540 0 1 {name=l48 lab=vss}
T {dummy, same load on ph11 and ph12} -140 -490 0 0 0.2 0.2 {}
C {phase_sense.sym} 240 -640 0 0 {name=x7}
C {lab_pin.sym} 160 -640 0 1 {name=l49 lab=ph13}
C {lab_pin.sym} 160 -620 0 1 {name=l50 lab=ph14}
C {lab_pin.sym} 160 -600 0 1 {name=l51 lab=sense_en}
C {lab_pin.sym} 160 -580 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 320 -640 0 0 {name=l53 lab=dummy_p7}
C {lab_pin.sym} 320 -620 0 0 {name=l54 lab=dummy_n7}
C {lab_pin.sym} 160 -560 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 160 -540 0 1 {name=l56 lab=vss}
T {dummy, same load on ph13 and ph14} 180 -490 0 0 0.2 0.2 {}
C {phase_sense.sym} 560 -640 0 0 {name=x8}
C {lab_pin.sym} 480 -640 0 1 {name=l57 lab=ph15}
C {lab_pin.sym} 480 -620 0 1 {name=l58 lab=ph16}
C {lab_pin.sym} 480 -600 0 1 {name=l59 lab=sense_en}
C {lab_pin.sym} 480 -580 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 640 -640 0 0 {name=l61 lab=dummy_p8}
C {lab_pin.sym} 640 -620 0 0 {name=l62 lab=dummy_n8}
C {lab_pin.sym} 480 -560 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 480 -540 0 1 {name=l64 lab=vss}
T {dummy, same load on ph15 and ph16} 500 -490 0 0 0.2 0.2 {}
T {PHASE WIRING} -480 -380 0 0 0.4 0.4 {}
C {capa.sym} -400 -280 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 -310 0 0 {name=l65 lab=ph1}
C {lab_pin.sym} -400 -250 0 0 {name=l66 lab=vss}
C {capa.sym} -280 -280 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -280 -310 0 0 {name=l67 lab=ph2}
C {lab_pin.sym} -280 -250 0 0 {name=l68 lab=vss}
C {capa.sym} -160 -280 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 -310 0 0 {name=l69 lab=ph3}
C {lab_pin.sym} -160 -250 0 0 {name=l70 lab=vss}
C {capa.sym} -40 -280 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 -310 0 0 {name=l71 lab=ph4}
C {lab_pin.sym} -40 -250 0 0 {name=l72 lab=vss}
C {capa.sym} 80 -280 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 -310 0 0 {name=l73 lab=ph5}
C {lab_pin.sym} 80 -250 0 0 {name=l74 lab=vss}
C {capa.sym} 200 -280 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -310 0 0 {name=l75 lab=ph6}
C {lab_pin.sym} 200 -250 0 0 {name=l76 lab=vss}
C {capa.sym} 320 -280 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 -310 0 0 {name=l77 lab=ph7}
C {lab_pin.sym} 320 -250 0 0 {name=l78 lab=vss}
C {capa.sym} 440 -280 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 -310 0 0 {name=l79 lab=ph8}
C {lab_pin.sym} 440 -250 0 0 {name=l80 lab=vss}
C {capa.sym} 560 -280 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 -310 0 0 {name=l81 lab=ph9}
C {lab_pin.sym} 560 -250 0 0 {name=l82 lab=vss}
C {capa.sym} 680 -280 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 -310 0 0 {name=l83 lab=ph10}
C {lab_pin.sym} 680 -250 0 0 {name=l84 lab=vss}
C {capa.sym} 800 -280 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -310 0 0 {name=l85 lab=ph11}
C {lab_pin.sym} 800 -250 0 0 {name=l86 lab=vss}
C {capa.sym} 920 -280 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -310 0 0 {name=l87 lab=ph12}
C {lab_pin.sym} 920 -250 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 -280 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 -310 0 0 {name=l89 lab=ph13}
C {lab_pin.sym} 1040 -250 0 0 {name=l90 lab=vss}
C {capa.sym} 1160 -280 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 -310 0 0 {name=l91 lab=ph14}
C {lab_pin.sym} 1160 -250 0 0 {name=l92 lab=vss}
C {capa.sym} 1280 -280 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -310 0 0 {name=l93 lab=ph15}
C {lab_pin.sym} 1280 -250 0 0 {name=l94 lab=vss}
C {capa.sym} 1400 -280 0 0 {name=C16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -310 0 0 {name=l95 lab=ph16}
C {lab_pin.sym} 1400 -250 0 0 {name=l96 lab=vss}
T {estimate of the wire to the core, alike on every phase} -420 -200 0 0 0.2 0.2 {}
T {ENABLES} -480 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -380 30 0 0 {name=l98 lab=en_n}
C {lab_pin.sym} -420 0 0 1 {name=l99 lab=en}
C {lab_pin.sym} -380 0 0 0 {name=l100 lab=vdd}
T {minimum} -440 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=l101 lab=en_n}
C {lab_pin.sym} -140 30 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l103 lab=en}
C {lab_pin.sym} -140 0 0 0 {name=l104 lab=vss}
T {minimum} -200 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l106 lab=sense_en}
C {lab_pin.sym} 60 0 0 1 {name=l107 lab=en_n}
C {lab_pin.sym} 100 0 0 0 {name=l108 lab=vdd}
T {drives eight tails} 40 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l109 lab=sense_en}
C {lab_pin.sym} 340 30 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l111 lab=en_n}
C {lab_pin.sym} 340 0 0 0 {name=l112 lab=vss}
T {drives eight tails} 280 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 30 0 0 {name=l114 lab=clr_n}
C {lab_pin.sym} 540 0 0 1 {name=l115 lab=clr}
C {lab_pin.sym} 580 0 0 0 {name=l116 lab=vdd}
T {drives fourteen flops} 520 46 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l117 lab=clr_n}
C {lab_pin.sym} 820 30 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l119 lab=clr}
C {lab_pin.sym} 820 0 0 0 {name=l120 lab=vss}
T {drives fourteen flops} 760 46 0 0 0.15 0.15 {}
T {CLOCK SHIFTER} -480 140 0 0 0.4 0.4 {}
C {clock_shifter.sym} -400 240 0 0 {name=x9}
C {lab_pin.sym} -480 240 0 1 {name=l121 lab=mirror_p}
C {lab_pin.sym} -480 260 0 1 {name=l122 lab=mirror_n}
C {lab_pin.sym} -480 280 0 1 {name=l123 lab=en}
C {lab_pin.sym} -320 240 0 0 {name=l124 lab=clk_a}
C {lab_pin.sym} -320 260 0 0 {name=l125 lab=clk_b}
C {lab_pin.sym} -480 300 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -480 320 0 1 {name=l127 lab=vss}
T {clk_a rises with ph1, clk_b with ph2} -460 370 0 0 0.2 0.2 {}
T {COUNTERS} -480 440 0 0 0.4 0.4 {}
C {toggle_flop.sym} -400 540 0 0 {name=x10}
C {lab_pin.sym} -480 540 0 1 {name=l128 lab=clk_a}
C {lab_pin.sym} -480 560 0 1 {name=l129 lab=clr_n}
C {lab_pin.sym} -320 540 0 0 {name=l130 lab=ca0}
C {lab_pin.sym} -320 560 0 0 {name=l131 lab=ca0_carry}
C {lab_pin.sym} -480 580 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} -480 600 0 1 {name=l133 lab=vss}
C {toggle_flop.sym} -80 540 0 0 {name=x11}
C {lab_pin.sym} -160 540 0 1 {name=l134 lab=ca0_carry}
C {lab_pin.sym} -160 560 0 1 {name=l135 lab=clr_n}
C {lab_pin.sym} 0 540 0 0 {name=l136 lab=ca1}
C {lab_pin.sym} 0 560 0 0 {name=l137 lab=ca1_carry}
C {lab_pin.sym} -160 580 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} -160 600 0 1 {name=l139 lab=vss}
C {toggle_flop.sym} 240 540 0 0 {name=x12}
C {lab_pin.sym} 160 540 0 1 {name=l140 lab=ca1_carry}
C {lab_pin.sym} 160 560 0 1 {name=l141 lab=clr_n}
C {lab_pin.sym} 320 540 0 0 {name=l142 lab=ca2}
C {lab_pin.sym} 320 560 0 0 {name=l143 lab=ca2_carry}
C {lab_pin.sym} 160 580 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 160 600 0 1 {name=l145 lab=vss}
C {toggle_flop.sym} 560 540 0 0 {name=x13}
C {lab_pin.sym} 480 540 0 1 {name=l146 lab=ca2_carry}
C {lab_pin.sym} 480 560 0 1 {name=l147 lab=clr_n}
C {lab_pin.sym} 640 540 0 0 {name=l148 lab=ca3}
C {lab_pin.sym} 640 560 0 0 {name=l149 lab=ca3_carry}
C {lab_pin.sym} 480 580 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 480 600 0 1 {name=l151 lab=vss}
C {toggle_flop.sym} 880 540 0 0 {name=x14}
C {lab_pin.sym} 800 540 0 1 {name=l152 lab=ca3_carry}
C {lab_pin.sym} 800 560 0 1 {name=l153 lab=clr_n}
C {lab_pin.sym} 960 540 0 0 {name=l154 lab=ca4}
C {lab_pin.sym} 960 560 0 0 {name=l155 lab=ca4_carry}
C {lab_pin.sym} 800 580 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l157 lab=vss}
C {toggle_flop.sym} 1200 540 0 0 {name=x15}
C {lab_pin.sym} 1120 540 0 1 {name=l158 lab=ca4_carry}
C {lab_pin.sym} 1120 560 0 1 {name=l159 lab=clr_n}
C {lab_pin.sym} 1280 540 0 0 {name=l160 lab=ca5}
C {lab_pin.sym} 1280 560 0 0 {name=l161 lab=ca5_carry}
C {lab_pin.sym} 1120 580 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1120 600 0 1 {name=l163 lab=vss}
C {toggle_flop.sym} 1520 540 0 0 {name=x16}
C {lab_pin.sym} 1440 540 0 1 {name=l164 lab=ca5_carry}
C {lab_pin.sym} 1440 560 0 1 {name=l165 lab=clr_n}
C {lab_pin.sym} 1600 540 0 0 {name=l166 lab=ca6}
C {lab_pin.sym} 1600 560 0 0 {name=l167 lab=ca6_carry}
C {lab_pin.sym} 1440 580 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1440 600 0 1 {name=l169 lab=vss}
C {toggle_flop.sym} -400 740 0 0 {name=x17}
C {lab_pin.sym} -480 740 0 1 {name=l170 lab=clk_b}
C {lab_pin.sym} -480 760 0 1 {name=l171 lab=clr_n}
C {lab_pin.sym} -320 740 0 0 {name=l172 lab=cb0}
C {lab_pin.sym} -320 760 0 0 {name=l173 lab=cb0_carry}
C {lab_pin.sym} -480 780 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} -480 800 0 1 {name=l175 lab=vss}
C {toggle_flop.sym} -80 740 0 0 {name=x18}
C {lab_pin.sym} -160 740 0 1 {name=l176 lab=cb0_carry}
C {lab_pin.sym} -160 760 0 1 {name=l177 lab=clr_n}
C {lab_pin.sym} 0 740 0 0 {name=l178 lab=cb1}
C {lab_pin.sym} 0 760 0 0 {name=l179 lab=cb1_carry}
C {lab_pin.sym} -160 780 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} -160 800 0 1 {name=l181 lab=vss}
C {toggle_flop.sym} 240 740 0 0 {name=x19}
C {lab_pin.sym} 160 740 0 1 {name=l182 lab=cb1_carry}
C {lab_pin.sym} 160 760 0 1 {name=l183 lab=clr_n}
C {lab_pin.sym} 320 740 0 0 {name=l184 lab=cb2}
C {lab_pin.sym} 320 760 0 0 {name=l185 lab=cb2_carry}
C {lab_pin.sym} 160 780 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 160 800 0 1 {name=l187 lab=vss}
C {toggle_flop.sym} 560 740 0 0 {name=x20}
C {lab_pin.sym} 480 740 0 1 {name=l188 lab=cb2_carry}
C {lab_pin.sym} 480 760 0 1 {name=l189 lab=clr_n}
C {lab_pin.sym} 640 740 0 0 {name=l190 lab=cb3}
C {lab_pin.sym} 640 760 0 0 {name=l191 lab=cb3_carry}
C {lab_pin.sym} 480 780 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 480 800 0 1 {name=l193 lab=vss}
C {toggle_flop.sym} 880 740 0 0 {name=x21}
C {lab_pin.sym} 800 740 0 1 {name=l194 lab=cb3_carry}
C {lab_pin.sym} 800 760 0 1 {name=l195 lab=clr_n}
C {lab_pin.sym} 960 740 0 0 {name=l196 lab=cb4}
C {lab_pin.sym} 960 760 0 0 {name=l197 lab=cb4_carry}
C {lab_pin.sym} 800 780 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 800 800 0 1 {name=l199 lab=vss}
C {toggle_flop.sym} 1200 740 0 0 {name=x22}
C {lab_pin.sym} 1120 740 0 1 {name=l200 lab=cb4_carry}
C {lab_pin.sym} 1120 760 0 1 {name=l201 lab=clr_n}
C {lab_pin.sym} 1280 740 0 0 {name=l202 lab=cb5}
C {lab_pin.sym} 1280 760 0 0 {name=l203 lab=cb5_carry}
C {lab_pin.sym} 1120 780 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1120 800 0 1 {name=l205 lab=vss}
C {toggle_flop.sym} 1520 740 0 0 {name=x23}
C {lab_pin.sym} 1440 740 0 1 {name=l206 lab=cb5_carry}
C {lab_pin.sym} 1440 760 0 1 {name=l207 lab=clr_n}
C {lab_pin.sym} 1600 740 0 0 {name=l208 lab=cb6}
C {lab_pin.sym} 1600 760 0 0 {name=l209 lab=cb6_carry}
C {lab_pin.sym} 1440 780 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1440 800 0 1 {name=l211 lab=vss}
