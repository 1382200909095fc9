sampler full-scale step through 1 kOhm

* CLOCKS
* Track 15 ns in every 100 ns conversion, bp falls 0.5 ns after trk_vin.
.param period=100n track=15n start=2n edge=100p
vtrk trk_src 0 pulse(0 {vdd} {start} {edge} {edge} {track} {period})
vbp bp_src 0 pulse(0 {vdd} {start} {edge} {edge} {track+0.5n} {period})

.subckt driver a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 {vdd}
vss vss 0 0
xdtrk trk_src trk vdd vss driver
xdbp bp_src bp vdd vss driver

* INPUT
* Steps land at the start of track, the worst case for settling through the source resistor.
vsrc src 0 pwl(0 0.75 202n 0.75 202.1n 1.35 402n 1.35 402.1n 0.75)
rsrc src vin 1k
vref vrefn 0 0.75
vcal vcal 0 1.05

* DEVICE UNDER TEST
xdut vin vcal vrefn hold trk vss bp vdd vss sampler
* Ring tail gate as the load
xtail tail hold tail vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtail tail 0 0.3

.control
set num_threads=1
save v(hold) v(vin) v(trk) v(vdd) v(vss) v(xdut.x1.gate) v(xdut.x1.top) v(xdut.x1.bottom) v(xdut.x1.transfer) v(xdut.x1.hold_phase)
tran 2p 600n 0 5p

* held values late in each hold, just before the next track
meas tran held_low1 find v(hold) at=199n
meas tran held_high1 find v(hold) at=299n
meas tran held_high2 find v(hold) at=399n
meas tran held_low2 find v(hold) at=499n
meas tran held_low3 find v(hold) at=599n
let rise_error_mv = 1000 * (held_high1 - held_high2)
let fall_error_mv = 1000 * (held_low2 - held_low3)
echo "rise_error_mv = $&rise_error_mv"
echo "fall_error_mv = $&fall_error_mv"

* end of track against the source
meas tran track_end_high find v(hold) at=216.9n
meas tran track_end_low find v(hold) at=416.9n
let track_error_high_mv = 1000 * (track_end_high - 1.35)
let track_error_low_mv = 1000 * (track_end_low - 0.75)
echo "track_error_high_mv = $&track_error_high_mv"
echo "track_error_low_mv = $&track_error_low_mv"

* boost while tracking
meas tran boost_high find v(xdut.x1.gate) at=316n
meas tran boost_low find v(xdut.x1.gate) at=516n
let boost_high_v = boost_high - 1.35
let boost_low_v = boost_low - 0.75
let boost_high_share = boost_high_v / v(vdd)[0]
let boost_low_share = boost_low_v / v(vdd)[0]
echo "boost_high_share = $&boost_high_share"
echo "boost_low_share = $&boost_low_share"

* DEVICE STRESS
* Largest voltage across a terminal pair of any MOSFET in the VIN switch, first conversion excluded.
let stress = 0
let across = abs(v(trk) - v(vdd))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(trk) - v(vss))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.hold_phase) - v(vdd))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.hold_phase) - v(vss))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.hold_phase) - v(trk))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(vdd))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(xdut.x1.top))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.top) - v(vdd))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.hold_phase) - v(xdut.x1.bottom))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.bottom) - v(vss))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(xdut.x1.top))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(xdut.x1.gate))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(trk))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(vdd))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(trk))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(xdut.x1.bottom))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(trk) - v(xdut.x1.bottom))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.transfer) - v(vin))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(vin))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(xdut.x1.bottom))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.bottom) - v(vin))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(xdut.x1.gate) - v(hold))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
let across = abs(v(hold) - v(vin))
meas tran across_max max across from=100n to=600n
if across_max > stress
  let stress = across_max
end
echo "max_pair_v = $&stress"
.endc
.end
