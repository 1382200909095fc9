fine quantizer on a running ring, all 16 positions

* Tail level follows the corner's supply unless a run sets vtail
.param vtail={vdd < 1.75 ? 0.3 : (vdd > 1.85 ? 1.0 : 0.6)}
* Sampling delay of the pulsed buffer at each corner (readout_buffer)
.param aperture={vdd < 1.75 ? 164p : (vdd > 1.85 ? 101p : 126p)}
.param freq=1.3g
.param period={1 / freq}
.param step={period / 16}
.param edge=60p
.param start=2n
* Each pulse lands one step later in the ring period than the one before
.param laps={ceil(3n / period)}
.param spacing={laps * period + step}
* lead is the phibuf driver delay, measured by a first short run
.param lead=0
.param first={start + 0.5 * step - aperture - lead}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vss vss 0 0
* Carries the sampling delay into the control script, in ps
Vaperture aperture_ps 0 {aperture * 1e12}

* RING PHASES
Vodd1 odd1_source 0 PULSE({vtail} {vdd} {start + 0 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven1 even1_source 0 PULSE({vdd} {vtail} {start + 0 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd1 odd1_source ph1 300
Reven1 even1_source ph2 300
Vodd2 odd2_source 0 PULSE({vtail} {vdd} {start + 1 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven2 even2_source 0 PULSE({vdd} {vtail} {start + 1 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd2 odd2_source ph3 300
Reven2 even2_source ph4 300
Vodd3 odd3_source 0 PULSE({vtail} {vdd} {start + 2 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven3 even3_source 0 PULSE({vdd} {vtail} {start + 2 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd3 odd3_source ph5 300
Reven3 even3_source ph6 300
Vodd4 odd4_source 0 PULSE({vtail} {vdd} {start + 3 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven4 even4_source 0 PULSE({vdd} {vtail} {start + 3 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd4 odd4_source ph7 300
Reven4 even4_source ph8 300
Vodd5 odd5_source 0 PULSE({vtail} {vdd} {start + 4 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven5 even5_source 0 PULSE({vdd} {vtail} {start + 4 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd5 odd5_source ph9 300
Reven5 even5_source ph10 300
Vodd6 odd6_source 0 PULSE({vtail} {vdd} {start + 5 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven6 even6_source 0 PULSE({vdd} {vtail} {start + 5 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd6 odd6_source ph11 300
Reven6 even6_source ph12 300
Vodd7 odd7_source 0 PULSE({vtail} {vdd} {start + 6 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven7 even7_source 0 PULSE({vdd} {vtail} {start + 6 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd7 odd7_source ph13 300
Reven7 even7_source ph14 300
Vodd8 odd8_source 0 PULSE({vtail} {vdd} {start + 7 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Veven8 even8_source 0 PULSE({vdd} {vtail} {start + 7 * step - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Rodd8 odd8_source ph15 300
Reven8 even8_source ph16 300

* PHIBUF DRIVER
Vphi phibuf_n 0 PULSE({vdd} 0 {first - 40p} 100p 100p 1n {spacing})
XMdp phibuf phibuf_n vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn phibuf phibuf_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd vss fine_quantizer

* LOGIC INPUT LOADS
Cq0 fq0 0 5f
Cq1 fq1 0 5f
Cq2 fq2 0 5f
Cq3 fq3 0 5f
Cq4 fq4 0 5f
Cq5 fq5 0 5f
Cq6 fq6 0 5f
Cq7 fq7 0 5f

.control
set num_threads=1
save v(phibuf) v(vdd) i(vdd) v(aperture_ps) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(fq0) v(fq1) v(fq2) v(fq3) v(fq4) v(fq5) v(fq6) v(fq7)
let errors = 0
let invalid = 0
let pulse = 0
let sample = 0
let read = 0
let want = 0
let got = 0
let lead = 0
foreach rate 1.3g 0.2g
  alterparam freq = $rate

  * ALIGN SAMPLES TO MID-STEP
  alterparam lead = 0
  reset
  tran 2p 4n 0 2p
  meas tran supply FIND v(vdd) AT=1n
  meas tran delay FIND v(aperture_ps) AT=1n
  meas tran tphi WHEN v(phibuf)=0.5*supply RISE=1
  let lead = tphi - (2n + 0.5 / (16 * $rate) - delay * 1e-12)
  alterparam lead = $&lead
  reset

  * SIXTEEN POSITIONS
  tran 2p 95n 0 2p
  meas tran supply FIND v(vdd) AT=1n
  meas tran delay FIND v(aperture_ps) AT=1n
  let split1 = v(ph1) - v(ph2)
  let split2 = v(ph3) - v(ph4)
  let split3 = v(ph5) - v(ph6)
  let split4 = v(ph7) - v(ph8)
  let split5 = v(ph9) - v(ph10)
  let split6 = v(ph11) - v(ph12)
  let split7 = v(ph13) - v(ph14)
  let split8 = v(ph15) - v(ph16)
  let pulse = 0
  repeat 16
    let pulse = pulse + 1
    meas tran tphi WHEN v(phibuf)=0.5*supply RISE=$&pulse
    meas tran tphi_end WHEN v(phibuf)=0.5*supply FALL=$&pulse
    let sample = tphi + delay * 1e-12
    let read = tphi_end + 1n
    meas tran want0 FIND split1 AT=$&sample
    meas tran got0 FIND v(fq0) AT=$&read
    if (got0 gt 0.1 * supply) and (got0 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got0 gt 0.5 * supply) ne (want0 gt 0)
      let errors = errors + 1
    end
    meas tran want1 FIND split2 AT=$&sample
    meas tran got1 FIND v(fq1) AT=$&read
    if (got1 gt 0.1 * supply) and (got1 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got1 gt 0.5 * supply) ne (want1 gt 0)
      let errors = errors + 1
    end
    meas tran want2 FIND split3 AT=$&sample
    meas tran got2 FIND v(fq2) AT=$&read
    if (got2 gt 0.1 * supply) and (got2 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got2 gt 0.5 * supply) ne (want2 gt 0)
      let errors = errors + 1
    end
    meas tran want3 FIND split4 AT=$&sample
    meas tran got3 FIND v(fq3) AT=$&read
    if (got3 gt 0.1 * supply) and (got3 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got3 gt 0.5 * supply) ne (want3 gt 0)
      let errors = errors + 1
    end
    meas tran want4 FIND split5 AT=$&sample
    meas tran got4 FIND v(fq4) AT=$&read
    if (got4 gt 0.1 * supply) and (got4 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got4 gt 0.5 * supply) ne (want4 gt 0)
      let errors = errors + 1
    end
    meas tran want5 FIND split6 AT=$&sample
    meas tran got5 FIND v(fq5) AT=$&read
    if (got5 gt 0.1 * supply) and (got5 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got5 gt 0.5 * supply) ne (want5 gt 0)
      let errors = errors + 1
    end
    meas tran want6 FIND split7 AT=$&sample
    meas tran got6 FIND v(fq6) AT=$&read
    if (got6 gt 0.1 * supply) and (got6 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got6 gt 0.5 * supply) ne (want6 gt 0)
      let errors = errors + 1
    end
    meas tran want7 FIND split8 AT=$&sample
    meas tran got7 FIND v(fq7) AT=$&read
    if (got7 gt 0.1 * supply) and (got7 lt 0.9 * supply)
      let invalid = invalid + 1
    end
    if (got7 gt 0.5 * supply) ne (want7 gt 0)
      let errors = errors + 1
    end
  end
end

* SUPPLY CHARGE OF ONE SAMPLE
meas tran first_pulse WHEN v(phibuf)=0.5*supply RISE=2
meas tran next_pulse WHEN v(phibuf)=0.5*supply RISE=3
let window_start = first_pulse - 0.3n
let window_end = next_pulse - 0.3n
meas tran average AVG i(vdd) FROM=$&window_start TO=$&window_end
let microamps = -average * (next_pulse - first_pulse) * 1e7 * 1e6
echo "quantizer_current_10msps_ua = $&microamps"
echo "quantizer_errors = $&errors"
echo "quantizer_invalid = $&invalid"
.endc
.end
