ring release into the counters through clock_driver, two conversions from the reset state

* Tail gate at the bottom of the range unless a run sets vgate
.param vgate=0.65
* First conversion on a 6 ns clock, then a 16 ns count, as in the alignment bench. The first
* sample is moved over a ring period, so the ring enters reset at four different phases.
.param shift=0
.param hold1=2n
.param sample1={8n + shift}
.param capture1={sample1 + 3n}
.param hold2={capture1 + 3n}
.param sample2={hold2 + 16n}
.param capture2={sample2 + 3n}
.param edge=200p

* LOGIC OUTPUT MODEL
.subckt logic_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCE
* The reset state holds until the first hold edge, so the operating point has the ring in reset
* and the counters cleared.
vphis phis_src 0 pwl(0 {vdd} {hold1} {vdd} {hold1 + edge} 0 {sample1} 0 {sample1 + edge} {vdd}
+ {hold2} {vdd} {hold2 + edge} 0 {sample2} 0 {sample2 + edge} {vdd})
venable enable_src 0 pwl(0 {vdd} {sample1} {vdd} {sample1 + edge} 0 {capture1} 0 {capture1 + edge} {vdd}
+ {sample2} {vdd} {sample2 + edge} 0 {capture2} 0 {capture2 + edge} {vdd})
vclear clear_src 0 pwl(0 {vdd} {hold1} {vdd} {hold1 + edge} 0 {capture1} 0 {capture1 + edge} {vdd}
+ {hold2} {vdd} {hold2 + edge} 0 {capture2} 0 {capture2 + edge} {vdd})
xb1 phis_src phis_req vdd 0 logic_buffer
xb2 enable_src count_enable vdd 0 logic_buffer
xb3 clear_src count_clear vdd 0 logic_buffer

* TAIL GATE THROUGH THE SOURCE RESISTANCE, HELD BY A HOLD-SIZE CAPACITOR
vgate gate_source 0 {vgate}
rgate gate_source vg 1k
cgate vg 0 1.5p

* BLOCKS UNDER TEST
xclk phis_req count_enable count_clear 0 trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr vdd 0 clock_driver
xring vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd 0 ring_core
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer
xcnt ph1 ph2 cnt_en cnt_clr ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd 0 ripple_counter

* LOAD AND WIRE ESTIMATES
cl_trk_vin trk_vin 0 50f
cl_trk_cal trk_cal 0 50f
cl_bp bp 0 110f
cw_rst rst 0 15f
cw_rstb rstb 0 15f
cw_phibuf phibuf 0 15f
cw_en cnt_en 0 5f
cw_clr cnt_clr 0 10f
cl_ca0 ca0 0 5f
cl_ca1 ca1 0 5f
cl_ca2 ca2 0 5f
cl_ca3 ca3 0 5f
cl_ca4 ca4 0 5f
cl_ca5 ca5 0 5f
cl_ca6 ca6 0 5f
cl_cb0 cb0 0 5f
cl_cb1 cb1 0 5f
cl_cb2 cb2 0 5f
cl_cb3 cb3 0 5f
cl_cb4 cb4 0 5f
cl_cb5 cb5 0 5f
cl_cb6 cb6 0 5f

.options klu

.control
set num_threads=1
save vdd ph1 ph2 rst cnt_en cnt_clr xcnt.clk_a xcnt.clk_b
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6

* Vectors made before the first analysis survive each reset
let supply = 0
let errors = 0
let invalid = 0
let reading = 0
let value = 0
let level = 0
let count = 0
let points = 0
let early = 0
let late = 0
let start = 0
let stop = 0
let before = 0
let after = 0
let clock_a = 0
let clock_b = 0
let ph_gap = 0
let gap = 0
let worst_gap = 10

foreach offset 0 0.5n 1n 1.5n
  alterparam shift = $offset
  reset
  tran 2p 52n 0 5p
  let supply = v(vdd)[0]
  let points = length(time)

  foreach conversion 1 2
    meas tran start when v(rst)=0.5*supply fall=$conversion
    meas tran stop when v(cnt_en)=0.5*supply fall=$conversion
    let reading = stop + 2n
    let before = stop - 150p
    let after = stop + 150p

    * STATE AT THE RELEASE
    meas tran clock_a find v(xcnt.clk_a) at=$&start
    meas tran clock_b find v(xcnt.clk_b) at=$&start
    let gap = v(ph2) - v(ph1)
    meas tran ph_gap find gap at=$&start
    if ph_gap lt worst_gap
      let worst_gap = ph_gap
    end

    * COUNT_A
    * A ph1 rise within 150 ps of the gate may count or not
    let high = (v(ph1) - v(ph2)) gt 0
    let rising = high[1,points-1] * (1 - high[0,points-2])
    let inside = (time[1,points-1] gt start) * (time[1,points-1] lt before)
    let early = mean(rising * inside) * (points - 1)
    let inside = (time[1,points-1] gt start) * (time[1,points-1] lt after)
    let late = mean(rising * inside) * (points - 1)
    let value = 0
    let count = 0
    foreach bit ca0 ca1 ca2 ca3 ca4 ca5 ca6
      meas tran level find v($bit) at=$&reading
      if (level gt 0.1 * supply) and (level lt 0.9 * supply)
        let invalid = invalid + 1
      end
      if level gt 0.5 * supply
        let value = value + 2 ^ count
      end
      let count = count + 1
    end
    if (value lt early) or (value gt late)
      let errors = errors + 1
    end
    echo "shift $offset conversion $conversion: count_a $&value for $&early to $&late ph1 rises, clk_a $&clock_a V at the release"

    * COUNT_B
    let high = (v(ph2) - v(ph1)) gt 0
    let rising = high[1,points-1] * (1 - high[0,points-2])
    let inside = (time[1,points-1] gt start) * (time[1,points-1] lt before)
    let early = mean(rising * inside) * (points - 1)
    let inside = (time[1,points-1] gt start) * (time[1,points-1] lt after)
    let late = mean(rising * inside) * (points - 1)
    let value = 0
    let count = 0
    foreach bit cb0 cb1 cb2 cb3 cb4 cb5 cb6
      meas tran level find v($bit) at=$&reading
      if (level gt 0.1 * supply) and (level lt 0.9 * supply)
        let invalid = invalid + 1
      end
      if level gt 0.5 * supply
        let value = value + 2 ^ count
      end
      let count = count + 1
    end
    if (value lt early) or (value gt late)
      let errors = errors + 1
    end
    echo "shift $offset conversion $conversion: count_b $&value for $&early to $&late ph2 rises, clk_b $&clock_b V at the release"
  end
end

echo "release_count_errors = $&errors"
echo "release_count_invalid = $&invalid"
echo "release_phase_gap_v = $&worst_gap"
.endc
.end
