ring core and fine quantizer with device mismatch: step times and latch sampling instants
.param vgate=0.86
* Sampling delay of the latches after PHIBUF at each corner, a first guess only (nominal runs of this deck)
.param aperture={vdd < 1.75 ? 136p : (vdd > 1.85 ? 82p : 105p)}
* Delay that each strobe adds to the ring, a first guess only
.param creep={vdd < 1.75 ? 36p : (vdd > 1.85 ? 21p : 28p)}
.param width=0.55n
.param edge=60p
.param strobe0=1 strobe1=1.01 strobe2=1.02 strobe3=1.03 strobe4=1.04 strobe5=1.05 strobe6=1.06 strobe7=1.07
.param strobe8=1.08 strobe9=1.09 strobe10=1.1 strobe11=1.11 strobe12=1.12 strobe13=1.13 strobe14=1.14 strobe15=1.15

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vaperture aperture_ps 0 {aperture * 1e12}
vcreep creep_ps 0 {creep * 1e12}

* TAIL GATE
vsrc vsrc 0 {vgate}
rsrc vsrc vg 1k
chold vg 0 1.5p

* RESET DRIVER
vreq req 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xinv1 req rstb vdd 0 bench_inverter
xinv2 rstb rst vdd 0 bench_inverter

xring vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core

* NEXT STAGES
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer
xcnt ph1 ph2 vdd 0 ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd 0 ripple_counter
cq0 fq0 0 5f
cq1 fq1 0 5f
cq2 fq2 0 5f
cq3 fq3 0 5f
cq4 fq4 0 5f
cq5 fq5 0 5f
cq6 fq6 0 5f
cq7 fq7 0 5f

* PHIBUF DRIVER
* Sixteen strobes, each placed by its own parameter, through the output stage of clock_driver
vstrobe strobe_in 0 pwl(
+ 0 0
+ {strobe0} 0 {strobe0 + edge} {vdd} {strobe0 + width} {vdd} {strobe0 + width + edge} 0
+ {strobe1} 0 {strobe1 + edge} {vdd} {strobe1 + width} {vdd} {strobe1 + width + edge} 0
+ {strobe2} 0 {strobe2 + edge} {vdd} {strobe2 + width} {vdd} {strobe2 + width + edge} 0
+ {strobe3} 0 {strobe3 + edge} {vdd} {strobe3 + width} {vdd} {strobe3 + width + edge} 0
+ {strobe4} 0 {strobe4 + edge} {vdd} {strobe4 + width} {vdd} {strobe4 + width + edge} 0
+ {strobe5} 0 {strobe5 + edge} {vdd} {strobe5 + width} {vdd} {strobe5 + width + edge} 0
+ {strobe6} 0 {strobe6 + edge} {vdd} {strobe6 + width} {vdd} {strobe6 + width + edge} 0
+ {strobe7} 0 {strobe7 + edge} {vdd} {strobe7 + width} {vdd} {strobe7 + width + edge} 0
+ {strobe8} 0 {strobe8 + edge} {vdd} {strobe8 + width} {vdd} {strobe8 + width + edge} 0
+ {strobe9} 0 {strobe9 + edge} {vdd} {strobe9 + width} {vdd} {strobe9 + width + edge} 0
+ {strobe10} 0 {strobe10 + edge} {vdd} {strobe10 + width} {vdd} {strobe10 + width + edge} 0
+ {strobe11} 0 {strobe11 + edge} {vdd} {strobe11 + width} {vdd} {strobe11 + width + edge} 0
+ {strobe12} 0 {strobe12 + edge} {vdd} {strobe12 + width} {vdd} {strobe12 + width + edge} 0
+ {strobe13} 0 {strobe13 + edge} {vdd} {strobe13 + width} {vdd} {strobe13 + width + edge} 0
+ {strobe14} 0 {strobe14 + edge} {vdd} {strobe14 + width} {vdd} {strobe14 + width + edge} 0
+ {strobe15} 0 {strobe15 + edge} {vdd} {strobe15 + width} {vdd} {strobe15 + width + edge} 0)
xdrv1 strobe_in strobe_n vdrive 0 bench_inverter
xdrvp phibuf strobe_n vdrive vdrive sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrvn phibuf strobe_n 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(phibuf) v(strobe_in) v(aperture_ps) v(creep_ps) v(vdd) v(fq0) v(fq1) v(fq2) v(fq3) v(fq4) v(fq5) v(fq6) v(fq7)

* Vectors made before the first tran live in the constant plot and outlast every run.
let free = vector(16) * 0
let low = vector(16) * 0
let high = vector(16) * 0
let reference = vector(16) * 0
let lag = vector(16) * 0
let target = vector(16) * 0
let stride = 1
let spacing = 0
let period = 0
let base = 0
let supply = 0
let delay = 0
let creep = 0
let back = 0
let run = 0
let i = 0
let step = 0
let earlier = 0
let pair = 0
let number = 0
let sample = 0
let read = 0
let from = 0
let gap = 0
let next = 0
let previous = 0
let stop = 0
let offset = 0
let offset_ps = 0
let after = 0
let before_max = -1
let after_min = 1
let centre = 0
let edge_half = 30p
let window = 48p

* STEP TIMES, NO STROBES
tran 10p 12n 0 10p
let d1 = v(ph1) - v(ph2)
let d2 = v(ph3) - v(ph4)
let d3 = v(ph5) - v(ph6)
let d4 = v(ph7) - v(ph8)
let d5 = v(ph9) - v(ph10)
let d6 = v(ph11) - v(ph12)
let d7 = v(ph13) - v(ph14)
let d8 = v(ph15) - v(ph16)
wrdata steps.txt d1 d2 d3 d4 d5 d6 d7 d8
meas tran rise_a WHEN d1=0 RISE=2
meas tran rise_b WHEN d1=0 RISE=4
meas tran supply_now FIND v(vdd) AT=1n
meas tran delay_now FIND v(aperture_ps) AT=1n
meas tran creep_now FIND v(creep_ps) AT=1n
let supply = supply_now
let delay = delay_now * 1e-12
let creep = creep_now * 1e-12
let period = (rise_b - rise_a) / 2
let from = rise_a - 10p
let step = 0
repeat 16
  let number = step - 8 * floor(step / 8) + 1
  if step lt 8
    meas tran crossing WHEN d{$&number}=0 RISE=1 TD=$&from
  else
    meas tran crossing WHEN d{$&number}=0 FALL=1 TD=$&from
  end
  let free[step] = crossing
  let step = step + 1
end

* STROBE PLAN
* Strobes step round the ring by an odd number of steps and at least 1 ns apart, so that sixteen
* strobes meet all sixteen steps once. The first run spreads them over 120 ps about the expected
* sampling delay, in a scrambled order, to find the delay common to all eight latches.
let stride = 1
while stride * period / 16 lt 1n
  let stride = stride + 2
end
let spacing = stride * period / 16
let base = rise_a + period * ceil((4.5n - rise_a) / period)
let back = ceil((delay + 60p) / (period / 16))
let i = 0
repeat 16
  let step = i * stride - 16 * floor(i * stride / 16)
  let target[i] = step
  let reference[i] = base + i * spacing + i * creep
  let low[i] = -delay - 60p + 8p * (5 * i - 16 * floor(5 * i / 16))
  let high[i] = low[i]
  let lag[i] = 60p
  let i = i + 1
end
echo "period = $&period spacing = $&spacing stride = $&stride back = $&back"

* LATCH INSTANTS
* The strobe disturbs the pair that it samples, so each crossing is judged against a reference
* that the strobe cannot reach. The reference is the crossing of the step back steps earlier,
* which comes before the PHIBUF rise, plus the free-running time from that step to the sampled
* one. offset is the PHIBUF rise less the reference, and a latch that reads its pair as crossed
* bounds its threshold from above. The strobes slow the ring (creep), so each run places its
* strobes from the references of the run before.
let run = 0
repeat 3
  let i = 0
  repeat 16
    let next = reference[i] + (low[i] + high[i]) / 2 - lag[i] - edge_half
    if (i gt 0) and (next lt previous + 0.95n)
      let next = previous + 0.95n
    end
    alterparam strobe{$&i} = $&next
    let previous = next
    let i = i + 1
  end
  reset
  let stop = reference[15] + spacing + 0.3n
  tran 10p $&stop 0 10p
  let d1 = v(ph1) - v(ph2)
  let d2 = v(ph3) - v(ph4)
  let d3 = v(ph5) - v(ph6)
  let d4 = v(ph7) - v(ph8)
  let d5 = v(ph9) - v(ph10)
  let d6 = v(ph11) - v(ph12)
  let d7 = v(ph13) - v(ph14)
  let d8 = v(ph15) - v(ph16)
  let q0 = v(fq0)
  let q1 = v(fq1)
  let q2 = v(fq2)
  let q3 = v(fq3)
  let q4 = v(fq4)
  let q5 = v(fq5)
  let q6 = v(fq6)
  let q7 = v(fq7)
  let i = 0
  repeat 16
    let number = i + 1
    meas tran edge_in WHEN v(strobe_in)=0.5*supply RISE=$&number
    meas tran edge_out WHEN v(phibuf)=0.5*supply RISE=$&number
    let sample = edge_out
    let lag[i] = edge_out - edge_in
    let step = target[i]
    let earlier = step - back + 16 * (step lt back)
    let number = earlier - 8 * floor(earlier / 8) + 1
    let from = sample + delay - back * period / 16 - period / 4
    if earlier lt 8
      meas tran crossing WHEN d{$&number}=0 RISE=1 TD=$&from
    else
      meas tran crossing WHEN d{$&number}=0 FALL=1 TD=$&from
    end
    let gap = free[step] - free[earlier] + period * (step lt earlier)
    let reference[i] = crossing + gap
    let pair = step - 8 * floor(step / 8)
    let read = sample + spacing - 0.2n
    meas tran decision FIND q{$&pair} AT=$&read
    let offset = sample - reference[i]
    let after = (decision gt 0.5 * supply) eq (step lt 8)
    if run eq 0
      let low[i] = -1
      let high[i] = 1
      if after
        if offset lt after_min
          let after_min = offset
        end
      else
        if offset gt before_max
          let before_max = offset
        end
      end
    end
    if after
      if offset lt high[i]
        let high[i] = offset
      end
    else
      if offset gt low[i]
        let low[i] = offset
      end
    end
    let offset_ps = offset * 1e12
    echo "strobe $&run $&i $&step $&offset_ps $&decision $&supply"
    let i = i + 1
  end

  * COMMON THRESHOLD
  * After the first run each step searches window either side of the threshold of all sixteen.
  if run eq 0
    let centre = (before_max + after_min) / 2
    if before_max lt -0.5
      let centre = after_min - window
    end
    if after_min gt 0.5
      let centre = before_max + window
    end
    let i = 0
    repeat 16
      if low[i] lt centre - window
        let low[i] = centre - window
      end
      if high[i] gt centre + window
        let high[i] = centre + window
      end
      let i = i + 1
    end
    let centre_ps = centre * 1e12
    echo "common threshold $&centre_ps ps"
  end
  let run = run + 1
end
.endc
.end
