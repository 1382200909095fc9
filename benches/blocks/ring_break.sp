ring core loop break: transmission gates in the links against enable devices in the inverters
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddg vddg 0 {vdd}
vsrc vsrc 0 1.07
rsrc vsrc vg 1k
chold vg 0 1.2p
rsrcg vsrc vgg 1k
choldg vgg 0 1.2p

* RESET DRIVER
vreq req 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xinv1 req rstb vdd 0 bench_inverter
xinv2 rstb rst vdd 0 bench_inverter

* ENABLE FORM, THE CELL IN USE
xring vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vddr 0 ring_core

* GATE FORM
xgated vgg rst rstb g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 vddg 0 ring_core_gated

* READER LOAD ESTIMATE
cl1 ph1 0 3f
cl2 ph2 0 3f
cl3 ph3 0 3f
cl4 ph4 0 3f
cl5 ph5 0 3f
cl6 ph6 0 3f
cl7 ph7 0 3f
cl8 ph8 0 3f
cl9 ph9 0 3f
cl10 ph10 0 3f
cl11 ph11 0 3f
cl12 ph12 0 3f
cl13 ph13 0 3f
cl14 ph14 0 3f
cl15 ph15 0 3f
cl16 ph16 0 3f
cg1 g1 0 3f
cg2 g2 0 3f
cg3 g3 0 3f
cg4 g4 0 3f
cg5 g5 0 3f
cg6 g6 0 3f
cg7 g7 0 3f
cg8 g8 0 3f
cg9 g9 0 3f
cg10 g10 0 3f
cg11 g11 0 3f
cg12 g12 0 3f
cg13 g13 0 3f
cg14 g14 0 3f
cg15 g15 0 3f
cg16 g16 0 3f

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Every link has the same gate and forcing devices, so every step sees the same load. The break
* links open their gates in reset and force the inverter inputs behind them to the snapshot.
.subckt delay_cell_gated mo me fo fe mn mp fn fp mh ml fh fl rst rstb o e vt vdd vss
xnmo mo mn gmo vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmo mo mp gmo vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnme me mn gme vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpme me mp gme vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnfo fo fn gfo vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfo fo fp gfo vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnfe fe fn gfe vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfe fe fp gfe vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhmo gmo mh vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhfo gfo fh vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlme gme ml vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfe gfe fl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopm o gmo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.7 ad=0.783 as=0.783 pd=5.98 ps=5.98
xonm o gmo vt vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38
xopf o gfo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xonf o gfo vt vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xepm e gme vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.7 ad=0.783 as=0.783 pd=5.98 ps=5.98
xenm e gme vt vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38
xepf e gfe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xenf e gfe vt vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xro o rst vt vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xre e rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwo o vss 2f
cwe e vss 2f
.ends

.subckt ring_core_gated vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd vss
x1 ph15 ph16 ph13 ph14 rstb rst rstb rst rstb rst rstb rst rst rstb ph1 ph2 vt vdd vss delay_cell_gated
x2 ph2 ph1 ph15 ph16 vdd vss rstb rst vdd vss rstb rst rst rstb ph3 ph4 vt vdd vss delay_cell_gated
x3 ph4 ph3 ph2 ph1 vdd vss vdd vss vdd vss vdd vss rst rstb ph5 ph6 vt vdd vss delay_cell_gated
x4 ph6 ph5 ph4 ph3 vdd vss vdd vss vdd vss vdd vss rst rstb ph7 ph8 vt vdd vss delay_cell_gated
x5 ph8 ph7 ph6 ph5 vdd vss vdd vss vdd vss vdd vss rst rstb ph9 ph10 vt vdd vss delay_cell_gated
x6 ph10 ph9 ph8 ph7 vdd vss vdd vss vdd vss vdd vss rst rstb ph11 ph12 vt vdd vss delay_cell_gated
x7 ph12 ph11 ph10 ph9 vdd vss vdd vss vdd vss vdd vss rst rstb ph13 ph14 vt vdd vss delay_cell_gated
x8 ph14 ph13 ph12 ph11 vdd vss vdd vss vdd vss vdd vss rst rstb ph15 ph16 vt vdd vss delay_cell_gated
xtail vt vg vs vss sky130_fd_pr__nfet_01v8_lvt l=0.18 w=34 ad=9.86 as=9.86 pd=68.58 ps=68.58
xres vss vs vss sky130_fd_pr__res_high_po w=1.41 l=3
xdiode vt vdg vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn vdg rst vt vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp vt rstb vdg vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdoff vdg rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvt vt vss 10f
.ends

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16)
+ v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16)
+ i(vddr) i(vddg)
let index = 0
foreach vgate 1.07 0.65
  alter vsrc dc=$vgate
  tran 5p 50n 0 5p

* ENABLE FORM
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
  let f_enable = periods / (tlast - t2) / 1e9
  meas tran ienable avg i(vddr) from=10n to=50n

* GATE FORM
  meas tran u2 when v(g1)=v(g2) rise=2
  meas tran u3 when v(g1)=v(g2) rise=3
  meas tran ulast when v(g1)=v(g2) rise=last
  let half = floor((ulast - u2) / (u3 - u2) / 2 + 0.5) + 3
  let uhalf = u3
  if half > 4
    meas tran uhalf when v(g1)=v(g2) rise=$&half
  else
    let half = 3
  end
  let periods = floor((ulast - u2) / ((uhalf - u2) / (half - 2)) + 0.5)
  let f_gates = periods / (ulast - u2) / 1e9
  meas tran igates avg i(vddg) from=10n to=50n
  let ua_enable = -ienable * 1e6
  let ua_gates = -igates * 1e6
  echo "break vg $vgate f_enable_ghz $&f_enable f_gates_ghz $&f_gates enable_ua $&ua_enable gates_ua $&ua_gates"

  let d1 = v(ph1) - v(ph2)
  let d2 = v(ph3) - v(ph4)
  let d3 = v(ph5) - v(ph6)
  let d4 = v(ph7) - v(ph8)
  let d5 = v(ph9) - v(ph10)
  let d6 = v(ph11) - v(ph12)
  let d7 = v(ph13) - v(ph14)
  let d8 = v(ph15) - v(ph16)
  wrdata break_enable_{$&index}.txt d1 d2 d3 d4 d5 d6 d7 d8
  let d1 = v(g1) - v(g2)
  let d2 = v(g3) - v(g4)
  let d3 = v(g5) - v(g6)
  let d4 = v(g7) - v(g8)
  let d5 = v(g9) - v(g10)
  let d6 = v(g11) - v(g12)
  let d7 = v(g13) - v(g14)
  let d8 = v(g15) - v(g16)
  wrdata break_gates_{$&index}.txt d1 d2 d3 d4 d5 d6 d7 d8
  let index = index + 1
  let t2 = 0
  let t3 = 1
  let tlast = 1
  let u2 = 0
  let u3 = 1
  let ulast = 1
  let thalf = 1
  let uhalf = 1
end
.endc
.end
