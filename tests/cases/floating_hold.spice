* Small track-and-hold for the floating-node search

.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt track_hold in hold trk vdd vss
x1 trk trk_n vdd vss inverter

* SAMPLING SWITCH AND HOLD CAPACITOR
xs in trk hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
c1 hold vss 5f

* STACK OF TWO DEVICES OFF IN HOLD
xpu out trk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 out trk stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 stack trk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STATIC BOOST
xb1 top gate vdd top sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2 gate in top top sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rb bottom in 1k

* DIVIDER
xr in middle vss sky130_fd_pr__res_high_po w=1 l=10
xr2 middle vss vss sky130_fd_pr__res_high_po w=1 l=10
.ends
