sampler full-scale step through 1 kOhm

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

* SERVICE MODE
vcal cal_src 0 0

* DEVICES UNDER TEST
xdut vin cal_bus vrefn hold trk_vin trk_cal bp vdd 0 sampler
xstring vrefp vrefn cal_bus cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 reference_string

* RING CORE ON THE HOLD NODE
* The tail gate's charge depends on the tail's own operating point, so the ring itself, with the
* fine quantizer on its phases, loads the hold node.
xring hold rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer

* INPUT
* Steps land at the start of a track (300 ns up, 600 ns down) to test settling, and once in the
* middle of a hold (760 ns up), which puts the largest voltage across the sampling switch when
* the next track starts.
vsrc src 0 pwl(0 0.75 300n 0.75 300.1n 1.35 600n 1.35 600.1n 0.75 760n 0.75 760.1n 1.35
+ 900n 1.35 900.1n 1.05)
rsrc src vin 1k

.control
set num_threads=1
save all
tran 10p 1100n 150n 20p

* HELD VALUES
* Late in each hold, just before the next track
meas tran held_0p75 find v(hold) at=295n
meas tran held_first_high find v(hold) at=395n
meas tran held_1p35 find v(hold) at=595n
meas tran held_first_low find v(hold) at=695n
meas tran held_low find v(hold) at=795n
meas tran held_after_hold_step find v(hold) at=895n
meas tran held_1p05 find v(hold) at=1095n
let slope = (held_1p35 - held_0p75) / 0.6
let offset = held_0p75 - slope * 0.75
let bow_mv = 1000 * (held_1p05 - 0.5 * (held_0p75 + held_1p35))
let lsb = 0.6 / 256
let rise_error_lsb = (held_first_high - held_1p35) / slope / lsb
let fall_error_lsb = (held_first_low - held_low) / slope / lsb
let hold_step_error_lsb = (held_after_hold_step - held_1p35) / slope / lsb
echo "held_0p75_v = $&held_0p75"
echo "held_1p05_v = $&held_1p05"
echo "held_1p35_v = $&held_1p35"
echo "slope = $&slope"
echo "offset_v = $&offset"
echo "bow_mv = $&bow_mv"
echo "rise_error_lsb = $&rise_error_lsb"
echo "fall_error_lsb = $&fall_error_lsb"
echo "hold_step_error_lsb = $&hold_step_error_lsb"

* TRACK TIMING
meas tran track_rise when v(trk_vin)=0.9 rise=1 td=300n
meas tran track_fall when v(trk_vin)=0.9 fall=1 td=300n
let track_ns = (track_fall - track_rise) * 1e9
echo "track_ns = $&track_ns"

* BOOST WHILE TRACKING
meas tran gate_high find v(xdut.x2.gate) at=518n
meas tran bus_high find v(cal_bus) at=518n
meas tran gate_low find v(xdut.x2.gate) at=218n
meas tran bus_low find v(cal_bus) at=218n
let boost_high_v = gate_high - bus_high
let boost_low_v = gate_low - bus_low
echo "boost_high_v = $&boost_high_v"
echo "boost_low_v = $&boost_low_v"

* KICK
* Charge drawn through the source resistor in the first 5 ns of a track at 1.35 V
let source_current = (v(src) - v(vin)) / 1000
meas tran kick_c integ source_current from=501n to=506n
let kick_pc = kick_c * 1e12
echo "kick_pc = $&kick_pc"

.endc
.end
