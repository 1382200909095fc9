v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SWITCHES} -120 -640 0 0 0.35 0.35 {}
C {bootstrap_switch.sym} 0 -560 0 0 {name=x1}
C {lab_pin.sym} -100 -560 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 100 -560 0 1 {name=l2 lab=hold}
C {lab_pin.sym} -100 -540 0 0 {name=l3 lab=trk_vin}
C {lab_pin.sym} -100 -520 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -100 -500 0 0 {name=l5 lab=vss}
C {bootstrap_switch.sym} 0 -400 0 0 {name=x2}
C {lab_pin.sym} -100 -400 0 0 {name=l6 lab=vcal}
C {lab_pin.sym} 100 -400 0 1 {name=l7 lab=hold}
C {lab_pin.sym} -100 -380 0 0 {name=l8 lab=trk_cal}
C {lab_pin.sym} -100 -360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -100 -340 0 0 {name=l10 lab=vss}
T {HOLD CAPACITOR} 300 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -520 0 0 {name=C1 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -550 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 340 -490 0 1 {name=l12 lab=vss}
T {fixed part, 1 pF in all} 280 -475 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -520 0 0 {name=C2 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -550 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 540 -490 0 1 {name=l14 lab=plate}
T {sets the shift s, one device} 480 -475 0 0 0.15 0.15 {}
C {capa.sym} 740 -520 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 740 -550 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 740 -490 0 1 {name=l16 lab=vss}
T {wire estimate} 680 -475 0 0 0.15 0.15 {}
T {BOTTOM PLATE SWITCHES} 300 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -240 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -240 0 0 {name=l17 lab=reference_on}
C {lab_pin.sym} 360 -240 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 360 -270 0 1 {name=l19 lab=vrefn}
C {lab_pin.sym} 360 -210 0 1 {name=l20 lab=plate}
T {LVT for overdrive at ss cold} 280 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -240 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l21 lab=ground_on}
C {lab_pin.sym} 560 -240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 560 -270 0 1 {name=l23 lab=plate}
C {lab_pin.sym} 560 -210 0 1 {name=l24 lab=vss}
T {full VDD drive} 480 -195 0 0 0.15 0.15 {}
T {BREAK BEFORE MAKE} -120 -240 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 20 -160 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l28 lab=bp_n}
T {local inverter} -60 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l29 lab=bp}
C {lab_pin.sym} 20 -40 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l31 lab=bp_n}
C {lab_pin.sym} 20 -10 0 1 {name=l32 lab=vss}
T {local inverter} -60 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l33 lab=bp_n}
C {lab_pin.sym} 220 -160 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 220 -190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 -130 0 1 {name=l36 lab=reference_stack}
T {2x for series stack} 140 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l37 lab=ground_on}
C {lab_pin.sym} 220 -40 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l39 lab=reference_stack}
C {lab_pin.sym} 220 -10 0 1 {name=l40 lab=reference_on}
T {2x for series stack} 140 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l41 lab=bp_n}
C {lab_pin.sym} 220 80 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l43 lab=reference_on}
C {lab_pin.sym} 220 110 0 1 {name=l44 lab=vss}
T {minimum} 140 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=ground_on}
C {lab_pin.sym} 220 200 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l47 lab=reference_on}
C {lab_pin.sym} 220 230 0 1 {name=l48 lab=vss}
T {minimum} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -160 0 0 {name=l49 lab=bp}
C {lab_pin.sym} 440 -160 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 440 -190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 440 -130 0 1 {name=l52 lab=ground_stack}
T {2x for series stack} 360 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -40 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -40 0 0 {name=l53 lab=reference_on}
C {lab_pin.sym} 440 -40 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 440 -70 0 1 {name=l55 lab=ground_stack}
C {lab_pin.sym} 440 -10 0 1 {name=l56 lab=ground_on}
T {2x for series stack} 360 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 80 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 80 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 440 80 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 440 50 0 1 {name=l59 lab=ground_on}
C {lab_pin.sym} 440 110 0 1 {name=l60 lab=vss}
T {minimum} 360 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l61 lab=reference_on}
C {lab_pin.sym} 440 200 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l63 lab=ground_on}
C {lab_pin.sym} 440 230 0 1 {name=l64 lab=vss}
T {minimum} 360 245 0 0 0.15 0.15 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -600 0 0 {name=p2 lab=vcal}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vrefn}
C {opin.sym} -400 -520 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=trk_vin}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=trk_cal}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=bp}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=vss}
