static boost of the tap switch, for the floating-node start values

* SUPPLIES
vdd vdd 0 {vdd}

* LOGIC OUTPUT MODEL
.subckt logic_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* SELECTS
* The switches are selected at 20 ns and stay on.
vsel sel_src 0 pwl(0 0 20n 0 20.1n {vdd})
xbuf sel_src sel vdd 0 logic_buffer

* SOURCES
* Taps 0, 16 and 32 through a quarter of the string
vtap0 src0 0 0.75
vtap16 src16 0 1.05
vtap32 src32 0 1.35
rtap0 src0 tap0 10
rtap16 src16 tap16 500
rtap32 src32 tap32 10

* DEVICES UNDER TEST
x0 tap0 bus0 sel vdd 0 tap_switch
x16 tap16 bus16 sel vdd 0 tap_switch
x32 tap32 bus32 sel vdd 0 tap_switch
cb0 bus0 0 1p
cb16 bus16 0 1p
cb32 bus32 0 1p

.control
set num_threads=1
save all
tran 10p 400n 0 100p
meas tran g0 find v(x0.gate) at=395n
meas tran g16 find v(x16.gate) at=395n
meas tran g32 find v(x32.gate) at=395n
meas tran b16 find v(x16.bottom) at=395n
meas tran b32 find v(x32.bottom) at=395n
let tap0_boost_v = g0 - 0.75
let tap16_boost_v = g16 - 1.05
let tap32_boost_v = g32 - 1.35
let tap32_bottom_lag_mv = 1000 * (1.35 - b32)
echo "tap0_boost_v = $&tap0_boost_v"
echo "tap16_boost_v = $&tap16_boost_v"
echo "tap32_boost_v = $&tap32_boost_v"
echo "tap32_bottom_lag_mv = $&tap32_bottom_lag_mv"
.endc
.end
