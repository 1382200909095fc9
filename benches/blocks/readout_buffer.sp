pulsed buffer sampling instant and metastable hold

* Tail level follows the corner's supply unless a run sets vtail
.param vtail={vdd < 1.75 ? 0.3 : (vdd > 1.85 ? 1.0 : 0.6)}
.param rising=1
.param shift=0
.param edge=80p
.param plow={rising > 0 ? vtail : vdd}
.param phigh={rising > 0 ? vdd : vtail}

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASE PAIR
Vodd odd_source 0 PULSE({plow} {phigh} {2n + shift} {edge} {edge} 20n 40n)
Veven even_source 0 PULSE({phigh} {plow} {2n + shift} {edge} {edge} 20n 40n)
Rodd odd_source inp 200
Reven even_source inn 200

* PHIBUF DRIVER
* A first pulse sets the hold latch against the result expected from an early crossing
Vphi phibuf_n 0 PWL(0 {vdd} 0.3n {vdd} 0.45n 0 1.1n 0 1.25n {vdd} 1.9n {vdd} 2.05n 0 2.9n 0 3.05n {vdd})
XMdp phibuf phibuf_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn phibuf phibuf_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xdut inp inn phibuf q vdd vss pulsed_buffer

* NEXT STAGE
Cq q 0 3f
XMlp q_load q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMln q_load q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(inp) v(inn) v(phibuf) v(q) v(vdd)
* Vectors made before the first analysis live in the const plot and survive each reset
let worst_offset = 0
let wrong = 0
let lo = 0
let hi = 0
let mid = 0
let center = 0
let moved = 0
foreach direction 1 -1
  alterparam rising = $direction

  * BISECT THE DECISION POINT
  let lo = -300p
  let hi = 300p
  repeat 22
    let mid = (lo + hi) / 2
    alterparam shift = $&mid
    reset
    tran 1p 8n 0 2p
    meas tran qmid FIND v(q) AT=6n
    meas tran supply FIND v(vdd) AT=6n
    if (qmid gt 0.5 * supply) eq ($direction gt 0)
      let lo = mid
    else
      let hi = mid
    end
  end

  * The last run sits within a femtosecond of the decision point
  meas tran tphi WHEN v(phibuf)=0.5*supply RISE=2
  meas tran tphi_end WHEN v(phibuf)=0.5*supply FALL=2
  meas tran tcross WHEN v(inp)=v(inn) CROSS=1
  let midrail = ((v(q) gt 0.1 * supply) * (v(q) lt 0.9 * supply)) * time
  let delay = (tcross - tphi) * 1e12
  let settle = (vecmax(midrail) - tphi_end) * 1e12
  if $direction gt 0
    echo "sample_delay_rise_ps = $&delay"
    echo "midrail_threshold_rise_ps = $&settle"
  else
    echo "sample_delay_fall_ps = $&delay"
    echo "midrail_threshold_fall_ps = $&settle"
  end

  * CROSSINGS NEAR THE DECISION POINT
  let center = (lo + hi) / 2
  foreach offset -3p -1p -0.1p 0.1p 1p 3p
    let moved = center + $offset
    alterparam shift = $&moved
    reset
    tran 1p 8n 0 2p
    meas tran supply FIND v(vdd) AT=6n
    meas tran tphi_end WHEN v(phibuf)=0.5*supply FALL=2
    meas tran qfinal FIND v(q) AT=7.5n
    let midrail = ((v(q) gt 0.1 * supply) * (v(q) lt 0.9 * supply)) * time
    let settle = (vecmax(midrail) - tphi_end) * 1e12
    if settle gt worst_offset
      let worst_offset = settle
    end
    if (qfinal gt 0.5 * supply) ne (($offset lt 0) eq ($direction gt 0))
      let wrong = wrong + 1
    end
  end
end
echo "midrail_near_threshold_ps = $&worst_offset"
echo "decision_errors = $&wrong"
.endc
.end
