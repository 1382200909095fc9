v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SELECT} -40 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Ms1 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=ls9 lab=trk_vin}
C {lab_pin.sym} 20 -330 0 1 {name=ls10 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=ls11 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=ls12 lab=select_delay1}
T {long L, opens after hold switch} -60 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=Ms2 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=ls13 lab=trk_vin}
C {lab_pin.sym} 280 -330 0 1 {name=ls14 lab=select_delay1}
C {lab_pin.sym} 280 -300 0 1 {name=ls15 lab=vss}
C {lab_pin.sym} 280 -270 0 1 {name=ls16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=Ms3 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=ls17 lab=select_delay1}
C {lab_pin.sym} 540 -330 0 1 {name=ls18 lab=vdd}
C {lab_pin.sym} 540 -300 0 1 {name=ls19 lab=vdd}
C {lab_pin.sym} 540 -270 0 1 {name=ls20 lab=select_delay2}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=Ms4 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=ls21 lab=select_delay1}
C {lab_pin.sym} 800 -330 0 1 {name=ls22 lab=select_delay2}
C {lab_pin.sym} 800 -300 0 1 {name=ls23 lab=vss}
C {lab_pin.sym} 800 -270 0 1 {name=ls24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=Ms5 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 0 {name=ls25 lab=select_delay2}
C {lab_pin.sym} 1060 -330 0 1 {name=ls26 lab=vdd}
C {lab_pin.sym} 1060 -300 0 1 {name=ls27 lab=vdd}
C {lab_pin.sym} 1060 -270 0 1 {name=ls28 lab=select_delay3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=Ms6 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=ls29 lab=select_delay2}
C {lab_pin.sym} 1320 -330 0 1 {name=ls30 lab=select_delay3}
C {lab_pin.sym} 1320 -300 0 1 {name=ls31 lab=vss}
C {lab_pin.sym} 1320 -270 0 1 {name=ls32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=Ms7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -300 0 0 {name=ls33 lab=select_delay3}
C {lab_pin.sym} 1580 -330 0 1 {name=ls34 lab=vdd}
C {lab_pin.sym} 1580 -300 0 1 {name=ls35 lab=vdd}
C {lab_pin.sym} 1580 -270 0 1 {name=ls36 lab=select_track}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -300 0 0 {name=Ms8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -300 0 0 {name=ls37 lab=select_delay3}
C {lab_pin.sym} 1840 -330 0 1 {name=ls38 lab=select_track}
C {lab_pin.sym} 1840 -300 0 1 {name=ls39 lab=vss}
C {lab_pin.sym} 1840 -270 0 1 {name=ls40 lab=vss}
C {bootstrap_switch.sym} 2300 -300 0 0 {name=x1}
C {lab_pin.sym} 2200 -300 0 0 {name=ls1 lab=vin}
C {lab_pin.sym} 2200 -280 0 0 {name=ls2 lab=select_track}
C {lab_pin.sym} 2200 -260 0 0 {name=ls3 lab=vdd}
C {lab_pin.sym} 2200 -240 0 0 {name=ls4 lab=vss}
C {lab_pin.sym} 2400 -300 0 1 {name=ls5 lab=cal_bus}
C {lab_pin.sym} 2400 -280 0 1 {name=ls6 lab=cal_bus}
T {vin onto bus, clocked boost} 2240 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l14 lab=cal_bus}
C {lab_pin.sym} 780 30 0 1 {name=l15 lab=vss}
T {fixes injection split} 720 45 0 0 0.15 0.15 {}
T {TRACK} -40 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=trk_vin}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=track_stack}
T {2x for series stack} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l20 lab=trk_cal}
C {lab_pin.sym} 280 270 0 1 {name=l21 lab=track_stack}
C {lab_pin.sym} 280 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 280 330 0 1 {name=l23 lab=track_n}
T {2x for series stack} 200 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l24 lab=trk_vin}
C {lab_pin.sym} 540 270 0 1 {name=l25 lab=track_n}
C {lab_pin.sym} 540 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 540 330 0 1 {name=l27 lab=vss}
T {stiff against coupling} 460 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 300 0 0 {name=l28 lab=trk_cal}
C {lab_pin.sym} 800 270 0 1 {name=l29 lab=track_n}
C {lab_pin.sym} 800 300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 800 330 0 1 {name=l31 lab=vss}
T {stiff against coupling} 720 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l32 lab=track_n}
C {lab_pin.sym} 1060 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1060 330 0 1 {name=l35 lab=track}
T {drives switch and its well} 980 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=track_n}
C {lab_pin.sym} 1320 270 0 1 {name=l37 lab=track}
C {lab_pin.sym} 1320 300 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1320 330 0 1 {name=l39 lab=vss}
T {drives switch and its well} 1240 345 0 0 0.15 0.15 {}
C {bootstrap_switch.sym} 2496 300 0 0 {name=x2}
C {lab_pin.sym} 2396 300 0 0 {name=l40 lab=cal_bus}
C {lab_pin.sym} 2396 320 0 0 {name=l41 lab=track}
C {lab_pin.sym} 2396 340 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2396 360 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2596 300 0 1 {name=l44 lab=hold}
C {lab_pin.sym} 2596 320 0 1 {name=l45 lab=sampled_plate}
T {one switch for both paths} 2436 395 0 0 0.15 0.15 {}
T {HOLD CAPACITORS} -40 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=13.9 L=13.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l46 lab=hold}
C {lab_pin.sym} 0 630 0 1 {name=l47 lab=vss}
T {with tail gate, 0.57 of total} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=C3 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l48 lab=hold}
C {lab_pin.sym} 260 630 0 1 {name=l49 lab=sampled_plate}
T {0.3 of total, attenuates} 200 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=C4 model=cap_mim_m3_1 W=7.55 L=7.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l50 lab=hold}
C {lab_pin.sym} 520 630 0 1 {name=l51 lab=shift_plate}
T {0.133 of total, shifts} 460 645 0 0 0.15 0.15 {}
C {capa.sym} 780 600 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 570 0 1 {name=l52 lab=hold}
C {lab_pin.sym} 780 630 0 1 {name=l53 lab=vss}
T {wire estimate} 720 645 0 0 0.15 0.15 {}
T {PLATE SWITCHES} -40 780 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=ground_on}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=sampled_plate}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=vrefn}
T {LVT for overdrive at ss} -60 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 900 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 900 0 0 {name=l58 lab=reference_on}
C {lab_pin.sym} 280 870 0 1 {name=l59 lab=shift_plate}
C {lab_pin.sym} 280 900 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 280 930 0 1 {name=l61 lab=vrefn}
T {LVT for overdrive at ss} 200 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 900 0 0 {name=l62 lab=ground_on}
C {lab_pin.sym} 540 870 0 1 {name=l63 lab=shift_plate}
C {lab_pin.sym} 540 900 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 540 930 0 1 {name=l65 lab=vss}
T {full VDD drive} 460 945 0 0 0.15 0.15 {}
T {BREAK BEFORE MAKE} -40 1080 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=bp_n}
T {local inverter} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 280 1170 0 1 {name=l71 lab=bp_n}
C {lab_pin.sym} 280 1200 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 280 1230 0 1 {name=l73 lab=vss}
T {local inverter} 200 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l74 lab=bp_n}
C {lab_pin.sym} 540 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 540 1230 0 1 {name=l77 lab=reference_stack}
T {2x for series stack} 460 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l78 lab=ground_on}
C {lab_pin.sym} 800 1170 0 1 {name=l79 lab=reference_stack}
C {lab_pin.sym} 800 1200 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 800 1230 0 1 {name=l81 lab=reference_on}
T {2x for series stack} 720 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l82 lab=bp_n}
C {lab_pin.sym} 1060 1170 0 1 {name=l83 lab=reference_on}
C {lab_pin.sym} 1060 1200 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1060 1230 0 1 {name=l85 lab=vss}
T {stiff against plate kick} 980 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l86 lab=ground_on}
C {lab_pin.sym} 1320 1170 0 1 {name=l87 lab=reference_on}
C {lab_pin.sym} 1320 1200 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1320 1230 0 1 {name=l89 lab=vss}
T {stiff against plate kick} 1240 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=C6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l90 lab=reference_on}
C {lab_pin.sym} 1560 1230 0 1 {name=l91 lab=vss}
T {absorbs plate and stack kick} 1500 1245 0 0 0.15 0.15 {}
T {GROUND PHASE} -40 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M18 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l92 lab=track}
C {lab_pin.sym} 20 1470 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l95 lab=ground_stack_a}
T {earliest input on top} -60 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1500 0 0 {name=l96 lab=bp}
C {lab_pin.sym} 280 1470 0 1 {name=l97 lab=ground_stack_a}
C {lab_pin.sym} 280 1500 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 280 1530 0 1 {name=l99 lab=ground_stack_b}
T {3x for series stack} 200 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=M20 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1500 0 0 {name=l100 lab=reference_on}
C {lab_pin.sym} 540 1470 0 1 {name=l101 lab=ground_stack_b}
C {lab_pin.sym} 540 1500 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 540 1530 0 1 {name=l103 lab=ground_on}
T {3x for series stack} 460 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1500 0 0 {name=l104 lab=bp}
C {lab_pin.sym} 800 1470 0 1 {name=l105 lab=ground_on}
C {lab_pin.sym} 800 1500 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 800 1530 0 1 {name=l107 lab=vss}
T {stiff against plate kick} 720 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1500 0 0 {name=l108 lab=track}
C {lab_pin.sym} 1060 1470 0 1 {name=l109 lab=ground_on}
C {lab_pin.sym} 1060 1500 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1060 1530 0 1 {name=l111 lab=vss}
T {off at track start} 980 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1500 0 0 {name=l112 lab=reference_on}
C {lab_pin.sym} 1320 1470 0 1 {name=l113 lab=ground_on}
C {lab_pin.sym} 1320 1500 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1320 1530 0 1 {name=l115 lab=vss}
T {stiff against plate kick} 1240 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1500 0 0 {name=C7 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 1 {name=l116 lab=ground_on}
C {lab_pin.sym} 1560 1530 0 1 {name=l117 lab=vss}
T {absorbs plate and stack kick} 1500 1545 0 0 0.15 0.15 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=cal_bus}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=vrefn}
C {opin.sym} -600 -780 0 0 {name=p4 lab=hold}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=trk_vin}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=trk_cal}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=bp}
C {iopin.sym} -600 -580 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -120 0 0 {name=Cs1 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -150 0 1 {name=lc1a lab=select_delay1}
C {lab_pin.sym} 260 -90 0 1 {name=lc1b lab=vss}
T {32 fF, keeps the Miller kick of the next edge under 0.05 V} 200 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -120 0 0 {name=Cs2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 1 {name=lc2a lab=select_delay2}
C {lab_pin.sym} 780 -90 0 1 {name=lc2b lab=vss}
T {32 fF, keeps the Miller kick of the next edge under 0.05 V} 720 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -120 0 0 {name=Cs3 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=lc3a lab=select_delay3}
C {lab_pin.sym} 1300 -90 0 1 {name=lc3b lab=vss}
T {32 fF, keeps the Miller kick of the next edge under 0.05 V} 1240 -75 0 0 0.15 0.15 {}
T {strong, the switch well on trk kicks back} 1500 -220 0 0 0.15 0.15 {}
