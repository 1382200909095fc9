reference string tap accuracy and idle current

* SUPPLY AND REFERENCE
* The reference has the largest source impedance that the IP needs.
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 1.35
rrefp vrefp_source vrefp 0.25
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 0.25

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
* String off at the operating point, on from 10 ns; no tap selected.
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
xden en_src en vdd vss select_driver

* DEVICE UNDER TEST
xdut vrefp vrefn cal_bus en
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss reference_string

.control
set num_threads=1
save v(vrefn) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7)
+ v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
+ v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23)
+ v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
+ v(vrefp) i(vrefp) i(vrefn) i(vdd) v(xdut.string_bottom)

* IDLE CURRENT
* Current drawn from both reference pins with the string off. The operating point is used because a
* transient leaves a slowly decaying charge current of the power switch that hides the leakage.
op
let idle_na = 1e9 * (abs(i(vrefp)) + abs(i(vrefn)))
let idle_p_na = -1e9 * i(vrefp)
let idle_n_na = -1e9 * i(vrefn)
echo "idle_p_na = $&idle_p_na"
echo "idle_n_na = $&idle_n_na"
let idle_string_v = v(xdut.string_bottom)
echo "idle_na = $&idle_na"
echo "idle_string_bottom_v = $&idle_string_v"

tran 100p 300n 0 1n

* TAP ERROR WHILE ON
* Inside the IP, tap k against the divider of the two pins at 290 ns; with the source, against
* vrefn + k * 18.75 mV.
meas tran pin_p find v(vrefp) at=290n
meas tran pin_n find v(vrefn) at=290n
let worst = 0
let worst_tap = 0
let worst_source = 0
let worst_source_tap = 0
let k = 1
while k < 32
  meas tran tap_v find v(xdut.tap$&k) at=290n
  let error_mv = 1000 * (tap_v - pin_n - k * (pin_p - pin_n) / 32)
  if abs(error_mv) > abs(worst)
    let worst = error_mv
    let worst_tap = k
  end
  let source_mv = 1000 * (tap_v - 0.75 - k * 0.01875)
  if abs(source_mv) > abs(worst_source)
    let worst_source = source_mv
    let worst_source_tap = k
  end
  let k = k + 1
end
meas tran on_current find i(vrefp) at=290n
meas tran supply_current find i(vdd) at=290n
let supply_on_ua = -1e6 * supply_current
echo "supply_on_ua = $&supply_on_ua"
let string_on_ua = -1e6 * on_current
echo "string_on_ua = $&string_on_ua"
echo "tap_error_worst_mv = $&worst"
echo "tap_error_worst_at = $&worst_tap"
echo "tap_error_source_worst_mv = $&worst_source"
echo "tap_error_source_worst_at = $&worst_source_tap"

.endc
.end
