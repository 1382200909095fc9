ring core frequency against tail gate voltage
vdd vdd 0 {vdd}
vg vg 0 0.8
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vrstb rstb 0 pwl(0 0 1n 0 1.1n {vdd})
x1 vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core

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

.control
set num_threads=1
save v(ph1) v(ph2) v(x1.vt) i(vdd)
foreach vgate 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1.0 1.1 1.15 1.2 1.25
  alter vg dc=$vgate
  tran 5p 40n 0 5p
  meas tran ta when v(ph1)=v(ph2) rise=2
  meas tran tb when v(ph1)=v(ph2) rise=4
  meas tran vtail avg v(x1.vt) from=15n to=40n
  meas tran vreset avg v(x1.vt) from=0.5n to=1n
  meas tran idd avg i(vdd) from=15n to=40n
  let f = 2/(tb-ta)/1e9
  let ma = -idd*1e6
  echo "point vg $vgate f_ghz $&f vtail $&vtail vreset $&vreset idd_ua $&ma"
  let ta = 0
  let tb = 1
end
.endc
.end
