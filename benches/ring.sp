ring core started from reset at the bottom, middle and top of the input range
vdd vdd 0 {vdd}
vsrc vsrc 0 0.8
rsrc vsrc vg 1k
chold vg 0 1.2p

* RESET DRIVER
vreq req 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xinv1 req rstb vdd 0 bench_inverter
xinv2 rstb rst vdd 0 bench_inverter

xring vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core

* NEXT STAGES
vphibuf phibuf 0 0
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer
* the counter clear follows the reset, as in service, where it holds ph1 low until the release
xcnt ph1 ph2 vdd rst ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd 0 ripple_counter

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16)
* held tail gate at the bottom, middle and top of the range
let index = 0
foreach vgate 0.65 0.86 1.07
  alter vsrc dc=$vgate
  tran 10p 82.2n 0 10p
  let d1 = v(ph1) - v(ph2)
  let d2 = v(ph3) - v(ph4)
  let d3 = v(ph5) - v(ph6)
  let d4 = v(ph7) - v(ph8)
  let d5 = v(ph9) - v(ph10)
  let d6 = v(ph11) - v(ph12)
  let d7 = v(ph13) - v(ph14)
  let d8 = v(ph15) - v(ph16)
  wrdata ring_{$&index}.txt d1 d2 d3 d4 d5 d6 d7 d8
  let index = index + 1
end
.endc
.end
