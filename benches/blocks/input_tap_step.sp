sampler calibration path settling on a tap change

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 1.35
vrefn vrefn 0 0.75

.subckt driver a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Weak last stage, so that a single-gate load still sees a 100 ps edge
.subckt select_driver a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* CONTROLS
* Boost capacitors charge in a short idle start; tap 15 is selected from 5 ns, the calibration
* path tracks from 20 ns, and the selection moves to tap 16 at 60 ns.
.param change=60n edge=100p sel_edge=600p
ven en_src 0 {vdd}
vcal trk_cal_src 0 pwl(0 0 20n 0 {20n+edge} {vdd})
vbp bp_src 0 pwl(0 0 20n 0 {20n+edge} {vdd})
vsel15 sel15_src 0 pwl(0 0 5n 0 {5n+sel_edge} {vdd} {change} {vdd} {change+sel_edge} 0)
vsel16 sel16_src 0 pwl(0 0 {change} 0 {change+sel_edge} {vdd})
xden en_src en vdd vss select_driver
xdcal trk_cal_src trk_cal vdd vss driver
xdbp bp_src bp vdd vss driver
xd15 sel15_src sel15 vdd vss driver
xd16 sel16_src sel16 vdd vss driver

* INPUT PATH IDLE
vsrc src 0 1.05
rsrc src vin 1k

* Hold starts one shift below tap 15, as after a previous conversion of that tap.
.ic v(hold)=0.82

* DEVICES UNDER TEST
xstring vrefp vrefn cal_bus en
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss sel15 sel16
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss reference_string
xsampler vin cal_bus vrefn hold vss trk_cal bp vdd vss sampler
* Ring tail gate as the load
xtail tail hold tail vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtail tail 0 0.3

.control
set num_threads=1
save v(hold) v(cal_bus) v(xstring.tap15) v(xstring.tap16) @m.xstring.x17.xm8.msky130_fd_pr__nfet_01v8[vth]
+ v(sel15) v(sel16) v(vdd) v(vss) v(xstring.x16.bottom) v(xstring.x16.gate) v(xstring.x16.sel_n) v(xstring.x16.top)
+ v(xstring.x17.bottom) v(xstring.x17.gate) v(xstring.x17.sel_n) v(xstring.x17.top)
tran 5p 160n 0 10p
meas tran sel16_rise_ps trig v(sel16) val=0.18 rise=1 targ v(sel16) val=1.62 rise=1

* SETTLING
* Hold 15 ns after the change against its final value and against the ideal tap.
meas tran start_v find v(hold) at=59n
meas tran settled_v find v(hold) at=159n
meas tran step_v find v(hold) at=75n
meas tran tap16_v find v(xstring.tap16) at=159n
let settle_error_mv = 1000 * (step_v - settled_v)
let tap_error_mv = 1000 * (settled_v - 1.05)
let step_size_mv = 1000 * (settled_v - start_v)
echo "step_size_mv = $&step_size_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "hold_tap16_error_mv = $&tap_error_mv"

* BOOST OF THE SELECTED SWITCH
meas tran gate16_v find v(xstring.x17.gate) at=159n
let boost_v = gate16_v - tap16_v
echo "tap16_gate_minus_tap_v = $&boost_v"

* OVERDRIVE OF THE SELECTED SWITCH
meas tran vth16 find @m.xstring.x17.xm8.msky130_fd_pr__nfet_01v8[vth] at=159n
let overdrive_v = boost_v - vth16
echo "tap16_overdrive_v = $&overdrive_v"

* DEVICE STRESS
* Largest voltage across a terminal pair of any MOSFET in the tap 15 and tap 16 switches.
let stress = 0
let across = abs(v(sel15) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel15) - v(xstring.x16.sel_n))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.sel_n) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel15) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.sel_n) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.gate) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.gate) - v(xstring.x16.top))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.top) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.sel_n) - v(xstring.x16.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.bottom) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel15) - v(xstring.tap15))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel15) - v(xstring.x16.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.bottom) - v(xstring.tap15))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap15) - v(xstring.x16.top))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap15) - v(xstring.x16.gate))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.gate) - v(xstring.x16.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap15) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x16.gate) - v(cal_bus))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(cal_bus) - v(xstring.tap15))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel16) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel16) - v(xstring.x17.sel_n))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.sel_n) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel16) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.sel_n) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.gate) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.gate) - v(xstring.x17.top))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.top) - v(vdd))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.sel_n) - v(xstring.x17.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.bottom) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel16) - v(xstring.tap16))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(sel16) - v(xstring.x17.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.bottom) - v(xstring.tap16))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap16) - v(xstring.x17.top))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap16) - v(xstring.x17.gate))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.gate) - v(xstring.x17.bottom))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.tap16) - v(vss))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xstring.x17.gate) - v(cal_bus))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
let across = abs(v(cal_bus) - v(xstring.tap16))
meas tran across_max max across from=10n to=159n
if across_max > stress
  let stress = across_max
end
echo "max_pair_v = $&stress"
.endc
.end
