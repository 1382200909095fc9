ripple counter stop aperture and runt at the stop

* Tail level follows the corner's supply unless a run sets vtail
.param vtail={vdd < 1.75 ? 0.3 : (vdd > 1.85 ? 1.0 : 0.6)}
.param freq=1.3g
.param period={1 / freq}
.param edge=60p
.param open=0.5n
.param release=3n
.param launch=4.5n
* bank 0 stops near the fourth ph1 rise, bank 1 near the fourth ph2 rise
.param bank=0
.param shift=0
.param stop={launch + 3 * period + bank * period / 2 + shift}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vss vss 0 0

* RING PHASES
Vodd odd_source 0 PULSE({vtail} {vdd} {launch - edge / 2} {edge} {edge} {period / 2 - edge} {period} 6)
Veven even_source 0 PULSE({vdd} {vtail} {launch - edge / 2} {edge} {edge} {period / 2 - edge} {period} 6)
Rodd odd_source ph1 300
Reven even_source ph2 300

* CONTROL DRIVERS
Ven_n en_n 0 PWL(0 {vdd} {open} {vdd} {open + 150p} 0 {stop - 75p} 0 {stop + 75p} {vdd})
Vclr_n clr_n 0 PWL(0 0 {release - 75p} 0 {release + 75p} {vdd})
XMep en en_n vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen en en_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcp clr clr_n vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn clr clr_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xdut ph1 ph2 en clr ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd vss ripple_counter

* LOGIC INPUT LOADS
Cca0 ca0 0 5f
Cca1 ca1 0 5f
Cca2 ca2 0 5f
Cca3 ca3 0 5f
Cca4 ca4 0 5f
Cca5 ca5 0 5f
Cca6 ca6 0 5f
Ccb0 cb0 0 5f
Ccb1 cb1 0 5f
Ccb2 cb2 0 5f
Ccb3 cb3 0 5f
Ccb4 cb4 0 5f
Ccb5 cb5 0 5f
Ccb6 cb6 0 5f

.control
set num_threads=1
save v(en) v(vdd) v(ph1) v(ph2) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(ca6) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6)
* Vectors made before the first analysis live in the const plot and survive each reset
let lo = 0
let hi = 0
let mid = 0
let near = 0
let far = 0
let level = 0
let invalid = 0
let errors = 0
let instant = 0
let value_a = 0
let value_b = 0
foreach side 0 1
  alterparam bank = $side

  * BISECT THE LAST COUNTED EDGE
  let lo = -300p
  let hi = 300p
  repeat 16
    let mid = (lo + hi) / 2
    alterparam shift = $&mid
    reset
    tran 2p 16n 0 2p
    meas tran supply FIND v(vdd) AT=1n
    if $side eq 0
      meas tran level FIND v(ca2) AT=15n
    else
      meas tran level FIND v(cb2) AT=15n
    end
    if level gt 0.5 * supply
      let hi = mid
    else
      let lo = mid
    end
  end

  * The last run sits within 10 fs of the point where the edge stops counting
  if $side eq 0
    meas tran tedge WHEN v(ph1)=v(ph2) RISE=4
  else
    meas tran tedge WHEN v(ph2)=v(ph1) RISE=4
  end
  meas tran tstop WHEN v(en)=0.5*supply FALL=1
  let aperture = (tedge - tstop) * 1e12
  if $side eq 0
    echo "stop_aperture_a_ps = $&aperture"
  else
    echo "stop_aperture_b_ps = $&aperture"
  end

  * RUNT AT THE STOP
  * The counter near its edge may read one off either way (2 to 5), the far one exactly
  let instant = tstop + 5n
  let value_a = 0
  let value_b = 0
  meas tran level FIND v(ca0) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 1
  end
  meas tran level FIND v(ca1) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 2
  end
  meas tran level FIND v(ca2) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 4
  end
  meas tran level FIND v(ca3) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 8
  end
  meas tran level FIND v(ca4) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 16
  end
  meas tran level FIND v(ca5) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 32
  end
  meas tran level FIND v(ca6) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_a = value_a + 64
  end
  meas tran level FIND v(cb0) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 1
  end
  meas tran level FIND v(cb1) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 2
  end
  meas tran level FIND v(cb2) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 4
  end
  meas tran level FIND v(cb3) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 8
  end
  meas tran level FIND v(cb4) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 16
  end
  meas tran level FIND v(cb5) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 32
  end
  meas tran level FIND v(cb6) AT=$&instant
  if (level gt 0.1 * supply) and (level lt 0.9 * supply)
    let invalid = invalid + 1
  end
  if level gt 0.5 * supply
    let value_b = value_b + 64
  end
  if $side eq 0
    let near = value_a
    let far = value_b
  else
    let near = value_b
    let far = value_a
  end
  let errors = errors + ((near lt 2) or (near gt 5)) + (far ne 3 + $side)
  echo "runt counts: $&value_a $&value_b"
end
echo "runt_invalid_bits = $&invalid"
echo "runt_count_errors = $&errors"
.endc
.end
