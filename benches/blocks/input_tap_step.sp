sampler calibration path settling over consecutive taps

* LOGIC OUTPUT MODEL
* Sources stand for the logic's dac bridges, and each signal is then driven through two small
* inverters sized like a standard-cell buffer.
.subckt logic_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 1.35
vrefn vrefn 0 0.75

* CONVERSION CYCLE
* PHIS high for the first 20 ns of every 100 ns conversion, enable low for the first 10 ns,
* clear high from 10 to 20 ns.
.param period=100n edge=100p
vphis phis_src 0 pulse(0 {vdd} 0 {edge} {edge} {20n-edge} {period})
venable enable_src 0 pulse({vdd} 0 0 {edge} {edge} {10n-edge} {period})
vclear clear_src 0 pulse(0 {vdd} 10n {edge} {edge} {10n-edge} {period})
xb1 phis_src phis_req vdd 0 logic_buffer
xb2 enable_src count_enable vdd 0 logic_buffer
xb3 clear_src count_clear vdd 0 logic_buffer
xb4 cal_src cal vdd 0 logic_buffer

* CLOCK DRIVER AND ITS LOADS
xclk phis_req count_enable count_clear cal trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr
+ vdd 0 clock_driver
cl_rst rst 0 15f
cl_rstb rstb 0 15f
cl_phibuf phibuf 0 15f
cl_cnt_en cnt_en 0 20f
cl_cnt_clr cnt_clr 0 40f
cw_trkv trk_vin 0 10f
cw_trkc trk_cal 0 10f
cw_bp bp 0 10f
cw_bus cal_bus 0 10f
cw_hold hold 0 5f

* SELECTS AND MODE
vcal cal_src 0 {vdd}
vsel14 sel14_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
xbs14 sel14_src sel14 vdd 0 logic_buffer
vsel15 sel15_src 0 pwl(0 0 150n 0 150.1n {vdd} 550n {vdd} 550.1n 0)
xbs15 sel15_src sel15 vdd 0 logic_buffer
vsel16 sel16_src 0 pwl(0 0 550n 0 550.1n {vdd} 950n {vdd} 950.1n 0)
xbs16 sel16_src sel16 vdd 0 logic_buffer
vsel17 sel17_src 0 pwl(0 0 950n 0 950.1n {vdd} 1350n {vdd} 1350.1n 0)
xbs17 sel17_src sel17 vdd 0 logic_buffer
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
vsel31 sel31 0 0
vsel32 sel32 0 0

* DEVICES UNDER TEST
xdut vin cal_bus vrefn hold trk_vin trk_cal bp vdd 0 sampler
xstring vrefp vrefn cal_bus cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 sel32 vdd 0 reference_string

* RING CORE ON THE HOLD NODE
* The tail gate's charge depends on the tail's own operating point, so the ring itself, with the
* fine quantizer on its phases, loads the hold node.
xring hold rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer

* INPUT PATH IDLE
vsrc src 0 1.05
rsrc src vin 1k

.control
set num_threads=1
save all
tran 10p 1400n 150n 20p
let lsb = 0.6 / 256

* TAP SETTLING
* Hold node at the end of each track against the ideal divider value, from the first cycle
* after the change of tap
let worst_track = 0
meas tran track_end_2 find v(hold) at=220n
let track_error_2_lsb = (track_end_2 - 1.031250) / lsb
echo "tap15_cycle2_track_error_lsb = $&track_error_2_lsb"
let worst_track = larger(worst_track, abs(track_error_2_lsb))
meas tran track_end_3 find v(hold) at=320n
let track_error_3_lsb = (track_end_3 - 1.031250) / lsb
echo "tap15_cycle3_track_error_lsb = $&track_error_3_lsb"
let worst_track = larger(worst_track, abs(track_error_3_lsb))
meas tran track_end_4 find v(hold) at=420n
let track_error_4_lsb = (track_end_4 - 1.031250) / lsb
echo "tap15_cycle4_track_error_lsb = $&track_error_4_lsb"
let worst_track = larger(worst_track, abs(track_error_4_lsb))
meas tran track_end_5 find v(hold) at=520n
let track_error_5_lsb = (track_end_5 - 1.031250) / lsb
echo "tap15_cycle5_track_error_lsb = $&track_error_5_lsb"
let worst_track = larger(worst_track, abs(track_error_5_lsb))
meas tran track_end_6 find v(hold) at=620n
let track_error_6_lsb = (track_end_6 - 1.050000) / lsb
echo "tap16_cycle6_track_error_lsb = $&track_error_6_lsb"
let worst_track = larger(worst_track, abs(track_error_6_lsb))
meas tran track_end_7 find v(hold) at=720n
let track_error_7_lsb = (track_end_7 - 1.050000) / lsb
echo "tap16_cycle7_track_error_lsb = $&track_error_7_lsb"
let worst_track = larger(worst_track, abs(track_error_7_lsb))
meas tran track_end_8 find v(hold) at=820n
let track_error_8_lsb = (track_end_8 - 1.050000) / lsb
echo "tap16_cycle8_track_error_lsb = $&track_error_8_lsb"
let worst_track = larger(worst_track, abs(track_error_8_lsb))
meas tran track_end_9 find v(hold) at=920n
let track_error_9_lsb = (track_end_9 - 1.050000) / lsb
echo "tap16_cycle9_track_error_lsb = $&track_error_9_lsb"
let worst_track = larger(worst_track, abs(track_error_9_lsb))
meas tran track_end_10 find v(hold) at=1020n
let track_error_10_lsb = (track_end_10 - 1.068750) / lsb
echo "tap17_cycle10_track_error_lsb = $&track_error_10_lsb"
let worst_track = larger(worst_track, abs(track_error_10_lsb))
meas tran track_end_11 find v(hold) at=1120n
let track_error_11_lsb = (track_end_11 - 1.068750) / lsb
echo "tap17_cycle11_track_error_lsb = $&track_error_11_lsb"
let worst_track = larger(worst_track, abs(track_error_11_lsb))
meas tran track_end_12 find v(hold) at=1220n
let track_error_12_lsb = (track_end_12 - 1.068750) / lsb
echo "tap17_cycle12_track_error_lsb = $&track_error_12_lsb"
let worst_track = larger(worst_track, abs(track_error_12_lsb))
meas tran track_end_13 find v(hold) at=1320n
let track_error_13_lsb = (track_end_13 - 1.068750) / lsb
echo "tap17_cycle13_track_error_lsb = $&track_error_13_lsb"
let worst_track = larger(worst_track, abs(track_error_13_lsb))
echo "worst_track_error_lsb = $&worst_track"

* STATIC BOOST OF THE SELECTED SWITCH
meas tran gate16 find v(xstring.x17.gate) at=995n
meas tran bus16 find v(cal_bus) at=995n
let tap16_boost_v = gate16 - bus16
echo "tap16_boost_v = $&tap16_boost_v"

.endc
.end
