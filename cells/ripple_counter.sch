v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=ph1}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=ph2}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=clr}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=ca0}
C {opin.sym} -1000 -200 0 0 {name=p6 lab=ca1}
C {opin.sym} -1000 -160 0 0 {name=p7 lab=ca2}
C {opin.sym} -1000 -120 0 0 {name=p8 lab=ca3}
C {opin.sym} -1000 -80 0 0 {name=p9 lab=ca4}
C {opin.sym} -1000 -40 0 0 {name=p10 lab=ca5}
C {opin.sym} -1000 0 0 0 {name=p11 lab=ca6}
C {opin.sym} -1000 40 0 0 {name=p12 lab=cb0}
C {opin.sym} -1000 80 0 0 {name=p13 lab=cb1}
C {opin.sym} -1000 120 0 0 {name=p14 lab=cb2}
C {opin.sym} -1000 160 0 0 {name=p15 lab=cb3}
C {opin.sym} -1000 200 0 0 {name=p16 lab=cb4}
C {opin.sym} -1000 240 0 0 {name=p17 lab=cb5}
C {opin.sym} -1000 280 0 0 {name=p18 lab=cb6}
C {iopin.sym} -1000 320 0 0 {name=p19 lab=vdd}
C {iopin.sym} -1000 360 0 0 {name=p20 lab=vss}
T {CLOCK SHIFTERS} -480 -510 0 0 0.4 0.4 {}
C {clock_shifter.sym} -400 -400 0 0 {name=x1}
C {lab_pin.sym} -480 -400 0 0 {name=l1 lab=ph1}
C {lab_pin.sym} -480 -380 0 0 {name=l2 lab=ph2}
C {lab_pin.sym} -480 -360 0 0 {name=l3 lab=en}
C {lab_pin.sym} -320 -400 0 1 {name=l4 lab=clk_a}
C {lab_pin.sym} -480 -340 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -480 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -480 -300 0 0 {name=l17 lab=vss}
T {rises with ph1} -460 -250 0 0 0.2 0.2 {}
C {clock_shifter.sym} -80 -400 0 0 {name=x2}
C {lab_pin.sym} -160 -400 0 0 {name=l7 lab=ph2}
C {lab_pin.sym} -160 -380 0 0 {name=l8 lab=ph1}
C {lab_pin.sym} -160 -360 0 0 {name=l9 lab=en}
C {lab_pin.sym} 0 -400 0 1 {name=l10 lab=clk_b}
C {lab_pin.sym} -160 -340 0 0 {name=l11 lab=en_n}
C {lab_pin.sym} -160 -320 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -160 -300 0 0 {name=l18 lab=vss}
T {rises with ph2} -140 -250 0 0 0.2 0.2 {}
T {GATE COMPLEMENT} -480 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -560 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -590 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -380 -530 0 0 {name=l20 lab=en_n}
C {lab_pin.sym} -420 -560 0 1 {name=l21 lab=en}
C {lab_pin.sym} -380 -560 0 0 {name=l22 lab=vdd}
T {minimum, two small gates} -440 -514 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -560 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -590 0 0 {name=l23 lab=en_n}
C {lab_pin.sym} -140 -530 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -180 -560 0 1 {name=l25 lab=en}
C {lab_pin.sym} -140 -560 0 0 {name=l26 lab=vss}
T {minimum, two small gates} -200 -514 0 0 0.15 0.15 {}
C {capa.sym} 240 -400 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 -430 0 1 {name=l13 lab=ph1}
C {lab_pin.sym} 240 -370 0 1 {name=l14 lab=vss}
T {phase wire estimate} 180 -360 0 0 0.2 0.2 {}
C {capa.sym} 360 -400 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 -430 0 1 {name=l15 lab=ph2}
C {lab_pin.sym} 360 -370 0 1 {name=l16 lab=vss}
T {phase wire estimate} 300 -360 0 0 0.2 0.2 {}
T {COUNT_A} -480 -210 0 0 0.4 0.4 {}
C {tspc_dff.sym} -400 -100 0 0 {name=x3}
C {lab_pin.sym} -480 -100 0 1 {name=l115 lab=clk_a}
C {lab_pin.sym} -480 -80 0 1 {name=l116 lab=clr}
C {lab_pin.sym} -320 -100 0 0 {name=l117 lab=ca0}
C {lab_pin.sym} -320 -80 0 0 {name=l118 lab=ca0_b}
C {lab_pin.sym} -480 -60 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -480 -40 0 1 {name=l120 lab=vss}
C {tspc_dff.sym} -80 -100 0 0 {name=x4}
C {lab_pin.sym} -160 -100 0 1 {name=l121 lab=ca0_b}
C {lab_pin.sym} -160 -80 0 1 {name=l122 lab=clr}
C {lab_pin.sym} 0 -100 0 0 {name=l123 lab=ca1}
C {lab_pin.sym} 0 -80 0 0 {name=l124 lab=ca1_b}
C {lab_pin.sym} -160 -60 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -160 -40 0 1 {name=l126 lab=vss}
C {tspc_dff.sym} 240 -100 0 0 {name=x5}
C {lab_pin.sym} 160 -100 0 1 {name=l127 lab=ca1_b}
C {lab_pin.sym} 160 -80 0 1 {name=l128 lab=clr}
C {lab_pin.sym} 320 -100 0 0 {name=l129 lab=ca2}
C {lab_pin.sym} 320 -80 0 0 {name=l130 lab=ca2_b}
C {lab_pin.sym} 160 -60 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 160 -40 0 1 {name=l132 lab=vss}
C {tspc_dff.sym} 560 -100 0 0 {name=x6}
C {lab_pin.sym} 480 -100 0 1 {name=l133 lab=ca2_b}
C {lab_pin.sym} 480 -80 0 1 {name=l134 lab=clr}
C {lab_pin.sym} 640 -100 0 0 {name=l135 lab=ca3}
C {lab_pin.sym} 640 -80 0 0 {name=l136 lab=ca3_b}
C {lab_pin.sym} 480 -60 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 480 -40 0 1 {name=l138 lab=vss}
C {tspc_dff.sym} 880 -100 0 0 {name=x7}
C {lab_pin.sym} 800 -100 0 1 {name=l139 lab=ca3_b}
C {lab_pin.sym} 800 -80 0 1 {name=l140 lab=clr}
C {lab_pin.sym} 960 -100 0 0 {name=l141 lab=ca4}
C {lab_pin.sym} 960 -80 0 0 {name=l142 lab=ca4_b}
C {lab_pin.sym} 800 -60 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 800 -40 0 1 {name=l144 lab=vss}
C {tspc_dff.sym} 1200 -100 0 0 {name=x8}
C {lab_pin.sym} 1120 -100 0 1 {name=l145 lab=ca4_b}
C {lab_pin.sym} 1120 -80 0 1 {name=l146 lab=clr}
C {lab_pin.sym} 1280 -100 0 0 {name=l147 lab=ca5}
C {lab_pin.sym} 1280 -80 0 0 {name=l148 lab=ca5_b}
C {lab_pin.sym} 1120 -60 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1120 -40 0 1 {name=l150 lab=vss}
C {tspc_dff.sym} 1520 -100 0 0 {name=x9}
C {lab_pin.sym} 1440 -100 0 1 {name=l151 lab=ca5_b}
C {lab_pin.sym} 1440 -80 0 1 {name=l152 lab=clr}
C {lab_pin.sym} 1600 -100 0 0 {name=l153 lab=ca6}
C {lab_pin.sym} 1600 -80 0 0 {name=l154 lab=ca6_b}
C {lab_pin.sym} 1440 -60 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1440 -40 0 1 {name=l156 lab=vss}
T {COUNT_B} -480 90 0 0 0.4 0.4 {}
C {tspc_dff.sym} -400 200 0 0 {name=x10}
C {lab_pin.sym} -480 200 0 1 {name=l157 lab=clk_b}
C {lab_pin.sym} -480 220 0 1 {name=l158 lab=clr}
C {lab_pin.sym} -320 200 0 0 {name=l159 lab=cb0}
C {lab_pin.sym} -320 220 0 0 {name=l160 lab=cb0_b}
C {lab_pin.sym} -480 240 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -480 260 0 1 {name=l162 lab=vss}
C {tspc_dff.sym} -80 200 0 0 {name=x11}
C {lab_pin.sym} -160 200 0 1 {name=l163 lab=cb0_b}
C {lab_pin.sym} -160 220 0 1 {name=l164 lab=clr}
C {lab_pin.sym} 0 200 0 0 {name=l165 lab=cb1}
C {lab_pin.sym} 0 220 0 0 {name=l166 lab=cb1_b}
C {lab_pin.sym} -160 240 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -160 260 0 1 {name=l168 lab=vss}
C {tspc_dff.sym} 240 200 0 0 {name=x12}
C {lab_pin.sym} 160 200 0 1 {name=l169 lab=cb1_b}
C {lab_pin.sym} 160 220 0 1 {name=l170 lab=clr}
C {lab_pin.sym} 320 200 0 0 {name=l171 lab=cb2}
C {lab_pin.sym} 320 220 0 0 {name=l172 lab=cb2_b}
C {lab_pin.sym} 160 240 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 160 260 0 1 {name=l174 lab=vss}
C {tspc_dff.sym} 560 200 0 0 {name=x13}
C {lab_pin.sym} 480 200 0 1 {name=l175 lab=cb2_b}
C {lab_pin.sym} 480 220 0 1 {name=l176 lab=clr}
C {lab_pin.sym} 640 200 0 0 {name=l177 lab=cb3}
C {lab_pin.sym} 640 220 0 0 {name=l178 lab=cb3_b}
C {lab_pin.sym} 480 240 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 480 260 0 1 {name=l180 lab=vss}
C {tspc_dff.sym} 880 200 0 0 {name=x14}
C {lab_pin.sym} 800 200 0 1 {name=l181 lab=cb3_b}
C {lab_pin.sym} 800 220 0 1 {name=l182 lab=clr}
C {lab_pin.sym} 960 200 0 0 {name=l183 lab=cb4}
C {lab_pin.sym} 960 220 0 0 {name=l184 lab=cb4_b}
C {lab_pin.sym} 800 240 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 800 260 0 1 {name=l186 lab=vss}
C {tspc_dff.sym} 1200 200 0 0 {name=x15}
C {lab_pin.sym} 1120 200 0 1 {name=l187 lab=cb4_b}
C {lab_pin.sym} 1120 220 0 1 {name=l188 lab=clr}
C {lab_pin.sym} 1280 200 0 0 {name=l189 lab=cb5}
C {lab_pin.sym} 1280 220 0 0 {name=l190 lab=cb5_b}
C {lab_pin.sym} 1120 240 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=l192 lab=vss}
C {tspc_dff.sym} 1520 200 0 0 {name=x16}
C {lab_pin.sym} 1440 200 0 1 {name=l193 lab=cb5_b}
C {lab_pin.sym} 1440 220 0 1 {name=l194 lab=clr}
C {lab_pin.sym} 1600 200 0 0 {name=l195 lab=cb6}
C {lab_pin.sym} 1600 220 0 0 {name=l196 lab=cb6_b}
C {lab_pin.sym} 1440 240 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1440 260 0 1 {name=l198 lab=vss}
T {RESET LEVEL OF PH1} 160 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -560 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -590 0 0 {name=l27 lab=ph1}
C {lab_pin.sym} 260 -530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 -560 0 1 {name=l29 lab=clr}
C {lab_pin.sym} 260 -560 0 0 {name=l30 lab=vss}
T {minimum, empties ph1 and the ring tail} 200 -514 0 0 0.15 0.15 {}
T {The ring resets ph1 only to its tail node, which settles slowly at the bottom of the range.} 160 -480 0 0 0.15 0.15 {}
T {Pulling ph1 down during the clear keeps it under ph2 at the release, so clk_a is low there.} 160 -460 0 0 0.15 0.15 {}
