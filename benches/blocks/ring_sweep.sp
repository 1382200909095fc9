ring core frequency against tail gate voltage
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vsrc vsrc 0 0.8
rsrc vsrc vg 1k
chold vg 0 1.2p

* RESET DRIVER
vreq req 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xinv1 req rstb vdd 0 bench_inverter
xinv2 rstb rst vdd 0 bench_inverter

x1 vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vddr 0 ring_core

* READOUT
* the counter clear follows the reset, as in service
vphibuf phibuf 0 0
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer
xcnt ph1 ph2 vdd rst ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd 0 ripple_counter

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(x1.vt) v(vg) i(vddr)
let index = 0
foreach vgate 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alter vsrc dc=$vgate

* The drawn core runs at about 14 and 35 MHz at 0.60 and 0.65 V at ss, so those two points need
* longer runs to hold three periods.
  if $vgate = 0.60
    tran 10p 300n 0 10p
  else
    if $vgate = 0.65
      tran 10p 150n 0 10p
    else
      tran 10p 50n 0 10p
    end
  end

* frequency from every whole period between the second rising crossing and the last
* The first period after release is a little off the steady one, so the period count is rounded
* from the mean period up to a crossing half way along, not from the first period alone.
  meas tran t2 when v(ph1)=v(ph2) rise=2
  meas tran t3 when v(ph1)=v(ph2) rise=3
  meas tran tlast when v(ph1)=v(ph2) rise=last
  let half = floor((tlast - t2) / (t3 - t2) / 2 + 0.5) + 3
  let thalf = t3
  if half > 4
    meas tran thalf when v(ph1)=v(ph2) rise=$&half
  else
    let half = 3
  end
  let periods = floor((tlast - t2) / ((thalf - t2) / (half - 2)) + 0.5)
  let f_ghz = periods / (tlast - t2) / 1e9

  meas tran vtail avg v(x1.vt) from=10n to=50n
  meas tran vreset avg v(x1.vt) from=1.5n to=2n
  meas tran vgate_run avg v(vg) from=10n to=50n
  meas tran iring avg i(vddr) from=10n to=50n
  let tail_ua = -iring * 1e6
  let reset_mv = (vreset - vtail) * 1e3
  echo "point vg $vgate f_ghz $&f_ghz periods $&periods vtail $&vtail reset_mv $&reset_mv tail_ua $&tail_ua vg_run $&vgate_run"

* waves for the step spread at the bottom, middle and near the top
  if ($vgate = 0.65) or ($vgate = 0.85) or ($vgate = 1.05)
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
  let t2 = 0
  let t3 = 1
  let tlast = 1
  let thalf = 1
end
.endc
.end
