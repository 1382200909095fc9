sampler held value against input and hold droop

* CLOCKS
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
* Two conversions at each level; the level moves early in a hold.
vsrc src 0 pwl(0 0.75 230n 0.75 230.1n 0.90 430n 0.90 430.1n 1.05 630n 1.05 630.1n 1.20 830n 1.20 830.1n 1.35)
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
save v(hold)
tran 2p 1000n 0 5p

* EACH LEVEL
* Held value 80 ns into the hold, shift across the bp step, droop over 78 ns of hold.
let level = vector(5)
let held = vector(5)
let shift = vector(5)
let droop = vector(5)
let level[0] = 0.75
let level[1] = 0.90
let level[2] = 1.05
let level[3] = 1.20
let level[4] = 1.35
let k = 0
while k < 5
  let base = 100n + 200n * k
  let t_track = base + 16.9n
  let t_before = base + 17.45n
  let t_after = base + 20n
  let t_late = base + 98n
  meas tran v_track find v(hold) at=$&t_track
  meas tran v_before find v(hold) at=$&t_before
  meas tran v_after find v(hold) at=$&t_after
  meas tran v_late find v(hold) at=$&t_late
  let held[k] = v_late
  let shift[k] = v_before - v_after
  let droop[k] = v_after - v_late
  let k = k + 1
end

* STRAIGHT LINE
* Least-squares fit of held value against input.
let xm = mean(level)
let ym = mean(held)
let slope = mean((level - xm) * (held - ym)) / mean((level - xm) * (level - xm))
let offset = ym - slope * xm
let residual = held - (offset + slope * level)
let line_error_mv = 1000 * maximum(abs(residual))
let shift_min_v = minimum(shift)
let shift_max_v = maximum(shift)
let droop_max_mv = 1000 * maximum(abs(droop))
let k = 0
while k < 5
  let mv = 1000 * residual[k]
  let sv = shift[k]
  let hv = held[k]
  echo "level $&k: held $&hv V, shift $&sv V, line error $&mv mV"
  let k = k + 1
end
echo "gain = $&slope"
echo "shift_min_v = $&shift_min_v"
echo "shift_max_v = $&shift_max_v"
echo "line_error_mv = $&line_error_mv"
echo "droop_max_mv = $&droop_max_mv"
.endc
.end
