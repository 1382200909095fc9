v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=ph1}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=ph2}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=ph3}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=ph4}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=ph5}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=ph6}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=ph7}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=ph8}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=ph9}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=ph10}
C {ipin.sym} -900 0 0 0 {name=p11 lab=ph11}
C {ipin.sym} -900 40 0 0 {name=p12 lab=ph12}
C {ipin.sym} -900 80 0 0 {name=p13 lab=ph13}
C {ipin.sym} -900 120 0 0 {name=p14 lab=ph14}
C {ipin.sym} -900 160 0 0 {name=p15 lab=ph15}
C {ipin.sym} -900 200 0 0 {name=p16 lab=ph16}
C {ipin.sym} -900 240 0 0 {name=p17 lab=phibuf}
C {opin.sym} -900 280 0 0 {name=p18 lab=fq0}
C {opin.sym} -900 320 0 0 {name=p19 lab=fq1}
C {opin.sym} -900 360 0 0 {name=p20 lab=fq2}
C {opin.sym} -900 400 0 0 {name=p21 lab=fq3}
C {opin.sym} -900 440 0 0 {name=p22 lab=fq4}
C {opin.sym} -900 480 0 0 {name=p23 lab=fq5}
C {opin.sym} -900 520 0 0 {name=p24 lab=fq6}
C {opin.sym} -900 560 0 0 {name=p25 lab=fq7}
C {iopin.sym} -900 600 0 0 {name=p26 lab=vdd}
C {iopin.sym} -900 640 0 0 {name=p27 lab=vss}
T {PHASE LATCHES} -480 -510 0 0 0.4 0.4 {}
C {pulsed_buffer.sym} -400 -400 0 0 {name=x1}
C {lab_pin.sym} -480 -400 0 0 {name=l1 lab=ph1}
C {lab_pin.sym} -480 -380 0 0 {name=l2 lab=ph2}
C {lab_pin.sym} -480 -360 0 0 {name=l3 lab=phibuf}
C {lab_pin.sym} -320 -400 0 1 {name=l4 lab=fq0}
C {lab_pin.sym} -480 -340 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -480 -320 0 0 {name=l6 lab=vss}
C {pulsed_buffer.sym} -80 -400 0 0 {name=x2}
C {lab_pin.sym} -160 -400 0 0 {name=l7 lab=ph3}
C {lab_pin.sym} -160 -380 0 0 {name=l8 lab=ph4}
C {lab_pin.sym} -160 -360 0 0 {name=l9 lab=phibuf}
C {lab_pin.sym} 0 -400 0 1 {name=l10 lab=fq1}
C {lab_pin.sym} -160 -340 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -160 -320 0 0 {name=l12 lab=vss}
C {pulsed_buffer.sym} 240 -400 0 0 {name=x3}
C {lab_pin.sym} 160 -400 0 0 {name=l13 lab=ph5}
C {lab_pin.sym} 160 -380 0 0 {name=l14 lab=ph6}
C {lab_pin.sym} 160 -360 0 0 {name=l15 lab=phibuf}
C {lab_pin.sym} 320 -400 0 1 {name=l16 lab=fq2}
C {lab_pin.sym} 160 -340 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 160 -320 0 0 {name=l18 lab=vss}
C {pulsed_buffer.sym} 560 -400 0 0 {name=x4}
C {lab_pin.sym} 480 -400 0 0 {name=l19 lab=ph7}
C {lab_pin.sym} 480 -380 0 0 {name=l20 lab=ph8}
C {lab_pin.sym} 480 -360 0 0 {name=l21 lab=phibuf}
C {lab_pin.sym} 640 -400 0 1 {name=l22 lab=fq3}
C {lab_pin.sym} 480 -340 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 480 -320 0 0 {name=l24 lab=vss}
C {pulsed_buffer.sym} -400 -140 0 0 {name=x5}
C {lab_pin.sym} -480 -140 0 0 {name=l25 lab=ph9}
C {lab_pin.sym} -480 -120 0 0 {name=l26 lab=ph10}
C {lab_pin.sym} -480 -100 0 0 {name=l27 lab=phibuf}
C {lab_pin.sym} -320 -140 0 1 {name=l28 lab=fq4}
C {lab_pin.sym} -480 -80 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -480 -60 0 0 {name=l30 lab=vss}
C {pulsed_buffer.sym} -80 -140 0 0 {name=x6}
C {lab_pin.sym} -160 -140 0 0 {name=l31 lab=ph11}
C {lab_pin.sym} -160 -120 0 0 {name=l32 lab=ph12}
C {lab_pin.sym} -160 -100 0 0 {name=l33 lab=phibuf}
C {lab_pin.sym} 0 -140 0 1 {name=l34 lab=fq5}
C {lab_pin.sym} -160 -80 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -160 -60 0 0 {name=l36 lab=vss}
C {pulsed_buffer.sym} 240 -140 0 0 {name=x7}
C {lab_pin.sym} 160 -140 0 0 {name=l37 lab=ph13}
C {lab_pin.sym} 160 -120 0 0 {name=l38 lab=ph14}
C {lab_pin.sym} 160 -100 0 0 {name=l39 lab=phibuf}
C {lab_pin.sym} 320 -140 0 1 {name=l40 lab=fq6}
C {lab_pin.sym} 160 -80 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 160 -60 0 0 {name=l42 lab=vss}
C {pulsed_buffer.sym} 560 -140 0 0 {name=x8}
C {lab_pin.sym} 480 -140 0 0 {name=l43 lab=ph15}
C {lab_pin.sym} 480 -120 0 0 {name=l44 lab=ph16}
C {lab_pin.sym} 480 -100 0 0 {name=l45 lab=phibuf}
C {lab_pin.sym} 640 -140 0 1 {name=l46 lab=fq7}
C {lab_pin.sym} 480 -80 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l48 lab=vss}
T {WIRE ESTIMATES} -480 140 0 0 0.4 0.4 {}
C {capa.sym} -400 250 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 220 0 1 {name=l49 lab=ph1}
C {lab_pin.sym} -400 280 0 1 {name=l50 lab=vss}
T {phase wire estimate} -460 290 0 0 0.2 0.2 {}
C {capa.sym} -280 250 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -280 220 0 1 {name=l51 lab=ph2}
C {lab_pin.sym} -280 280 0 1 {name=l52 lab=vss}
T {phase wire estimate} -340 290 0 0 0.2 0.2 {}
C {capa.sym} -160 250 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 220 0 1 {name=l53 lab=ph3}
C {lab_pin.sym} -160 280 0 1 {name=l54 lab=vss}
T {phase wire estimate} -220 290 0 0 0.2 0.2 {}
C {capa.sym} -40 250 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 220 0 1 {name=l55 lab=ph4}
C {lab_pin.sym} -40 280 0 1 {name=l56 lab=vss}
T {phase wire estimate} -100 290 0 0 0.2 0.2 {}
C {capa.sym} 80 250 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 220 0 1 {name=l57 lab=ph5}
C {lab_pin.sym} 80 280 0 1 {name=l58 lab=vss}
T {phase wire estimate} 20 290 0 0 0.2 0.2 {}
C {capa.sym} 200 250 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 220 0 1 {name=l59 lab=ph6}
C {lab_pin.sym} 200 280 0 1 {name=l60 lab=vss}
T {phase wire estimate} 140 290 0 0 0.2 0.2 {}
C {capa.sym} 320 250 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 220 0 1 {name=l61 lab=ph7}
C {lab_pin.sym} 320 280 0 1 {name=l62 lab=vss}
T {phase wire estimate} 260 290 0 0 0.2 0.2 {}
C {capa.sym} 440 250 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 220 0 1 {name=l63 lab=ph8}
C {lab_pin.sym} 440 280 0 1 {name=l64 lab=vss}
T {phase wire estimate} 380 290 0 0 0.2 0.2 {}
C {capa.sym} -400 450 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 420 0 1 {name=l65 lab=ph9}
C {lab_pin.sym} -400 480 0 1 {name=l66 lab=vss}
T {phase wire estimate} -460 490 0 0 0.2 0.2 {}
C {capa.sym} -280 450 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -280 420 0 1 {name=l67 lab=ph10}
C {lab_pin.sym} -280 480 0 1 {name=l68 lab=vss}
T {phase wire estimate} -340 490 0 0 0.2 0.2 {}
C {capa.sym} -160 450 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 420 0 1 {name=l69 lab=ph11}
C {lab_pin.sym} -160 480 0 1 {name=l70 lab=vss}
T {phase wire estimate} -220 490 0 0 0.2 0.2 {}
C {capa.sym} -40 450 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 420 0 1 {name=l71 lab=ph12}
C {lab_pin.sym} -40 480 0 1 {name=l72 lab=vss}
T {phase wire estimate} -100 490 0 0 0.2 0.2 {}
C {capa.sym} 80 450 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 420 0 1 {name=l73 lab=ph13}
C {lab_pin.sym} 80 480 0 1 {name=l74 lab=vss}
T {phase wire estimate} 20 490 0 0 0.2 0.2 {}
C {capa.sym} 200 450 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 420 0 1 {name=l75 lab=ph14}
C {lab_pin.sym} 200 480 0 1 {name=l76 lab=vss}
T {phase wire estimate} 140 490 0 0 0.2 0.2 {}
C {capa.sym} 320 450 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 420 0 1 {name=l77 lab=ph15}
C {lab_pin.sym} 320 480 0 1 {name=l78 lab=vss}
T {phase wire estimate} 260 490 0 0 0.2 0.2 {}
C {capa.sym} 440 450 0 0 {name=C16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 420 0 1 {name=l79 lab=ph16}
C {lab_pin.sym} 440 480 0 1 {name=l80 lab=vss}
T {phase wire estimate} 380 490 0 0 0.2 0.2 {}
C {capa.sym} 560 250 0 0 {name=C17 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 220 0 1 {name=l81 lab=phibuf}
C {lab_pin.sym} 560 280 0 1 {name=l82 lab=vss}
T {phibuf wire estimate} 500 290 0 0 0.2 0.2 {}
