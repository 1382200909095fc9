ripple counter counts over a window, with the enable opened during clear

* Tail level follows the corner's supply unless a run sets vtail
.param vtail={vdd < 1.75 ? 0.3 : (vdd > 1.85 ? 1.0 : 0.6)}
.param freq=1.3g
.param period={1 / freq}
.param edge=60p
* Enable opens at 2n under clear, clear falls at 12n, the ring starts 1.5n later
.param open=2n
.param release=12n
.param launch=13.5n
* The stop falls a quarter period after a ph1 edge, far from both counters' edges
.param laps={floor(80n * freq)}
.param stop={launch + laps * period + period / 4}
.param reclear={stop + 16n}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vss vss 0 0

* RING PHASES
* The ring runs on for 2n past the stop and is then held in its reset state
Vodd odd_source 0 PULSE({vtail} {vdd} {launch - edge / 2} {edge} {edge} {period / 2 - edge} {period} {laps + 1 + floor(2n * freq)})
Veven even_source 0 PULSE({vdd} {vtail} {launch - edge / 2} {edge} {edge} {period / 2 - edge} {period} {laps + 1 + floor(2n * freq)})
Rodd odd_source ph1 300
Reven even_source ph2 300

* CONTROL DRIVERS
Ven_n en_n 0 PWL(0 {vdd} {open} {vdd} {open + 150p} 0 {stop - 75p} 0 {stop + 75p} {vdd})
Vclr_n clr_n 0 PWL(0 0 {release - 75p} 0 {release + 75p} {vdd} {reclear - 75p} {vdd} {reclear + 75p} 0)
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
save v(en) v(clr) v(vdd) v(ph1) v(ph2) i(vdd)
+ xdut.clk_a xdut.clk_b xdut.x1.sense xdut.x1.common xdut.x1.mirror xdut.x1.keep_stack xdut.x2.sense
+ xdut.x2.common xdut.x2.mirror xdut.x2.keep_stack xdut.x3.x xdut.x3.y xdut.x3.input_stack
+ xdut.x3.y_stack xdut.x3.out_stack xdut.ca0_b ca0 xdut.x4.x xdut.x4.y xdut.x4.input_stack
+ xdut.x4.y_stack xdut.x4.out_stack xdut.ca1_b ca1 xdut.x9.x xdut.x9.y xdut.x9.input_stack
+ xdut.x9.y_stack xdut.x9.out_stack xdut.ca6_b ca6 xdut.x10.x xdut.x10.y xdut.x10.input_stack
+ xdut.x10.y_stack xdut.x10.out_stack xdut.cb0_b cb0 xdut.x11.x xdut.x11.y xdut.x11.input_stack
+ xdut.x11.y_stack xdut.x11.out_stack xdut.cb1_b cb1
+ v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(ca6) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6)
let errors = 0
let invalid = 0
let laps = 0
let instant = 0
let value_a = 0
let value_b = 0
let level = 0
let top = 0
let terminal = 0
let highest = 0
let lowest = 0
foreach rate 0.2g 1g 1.3g
  alterparam freq = $rate
  reset
  tran 2p 118n 0 2p
  meas tran supply FIND v(vdd) AT=1n
  meas tran tlaunch WHEN v(ph1)=v(ph2) CROSS=1
  meas tran tstop WHEN v(en)=0.5*supply FALL=1
  meas tran tclear WHEN v(clr)=0.5*supply RISE=1
  let laps = floor((tstop - tlaunch) * $rate)

  * COUNTS BEFORE THE LAUNCH, TWICE AFTER THE STOP, AND AFTER CLEAR
  foreach moment 0 1 2 3
    if $moment eq 0
      let instant = tlaunch - 0.3n
    end
    if $moment eq 1
      let instant = tstop + 5n
    end
    if $moment eq 2
      let instant = tstop + 15n
    end
    if $moment eq 3
      let instant = tclear + 3n
    end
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
    if ($moment eq 0) or ($moment eq 3)
      let errors = errors + (value_a ne 0) + (value_b ne 0)
    else
      let errors = errors + (value_a ne laps + 1) + (value_b ne laps)
    end
    echo "counts at $moment: $&value_a $&value_b, expected $&laps"
  end

  * TERMINAL VOLTAGES
  * Internal nodes of the shifters and of the first, second and last flop of each bank, against the rails
  let top = vecmax(v(vdd))
  foreach node xdut.clk_a xdut.clk_b xdut.x1.sense xdut.x1.common xdut.x1.mirror xdut.x1.keep_stack xdut.x2.sense xdut.x2.common xdut.x2.mirror xdut.x2.keep_stack xdut.x3.x xdut.x3.y xdut.x3.input_stack xdut.x3.y_stack xdut.x3.out_stack xdut.ca0_b ca0 xdut.x4.x xdut.x4.y xdut.x4.input_stack xdut.x4.y_stack xdut.x4.out_stack xdut.ca1_b ca1 xdut.x9.x xdut.x9.y xdut.x9.input_stack xdut.x9.y_stack xdut.x9.out_stack xdut.ca6_b ca6 xdut.x10.x xdut.x10.y xdut.x10.input_stack xdut.x10.y_stack xdut.x10.out_stack xdut.cb0_b cb0 xdut.x11.x xdut.x11.y xdut.x11.input_stack xdut.x11.y_stack xdut.x11.out_stack xdut.cb1_b cb1
    let highest = vecmax(v($node))
    let lowest = top - vecmin(v($node))
    if highest gt terminal
      let terminal = highest
    end
    if lowest gt terminal
      let terminal = lowest
    end
    if (highest gt 1.95) or (lowest gt 1.95)
      echo "over 1.95 V: $node $&highest $&lowest"
    end
  end
  meas tran current AVG i(vdd) FROM=$&tlaunch TO=$&tstop
  let microamps = -current * 1e6
  if $rate eq 0.2g
    echo "counting_current_200mhz_ua = $&microamps"
  end
  if $rate eq 1g
    echo "counting_current_1ghz_ua = $&microamps"
  end
  if $rate eq 1.3g
    echo "counting_current_1300mhz_ua = $&microamps"
  end
end
echo "count_errors = $&errors"
echo "terminal_max_v = $&terminal"
echo "count_invalid = $&invalid"
.endc
.end
