* clock_driver timing through two 100 ns conversion cycles, starting in track

* LOGIC OUTPUT MODEL
* Sources stand for the dac bridges, and each input is then driven through
* two small inverters sized like a standard-cell buffer.
.subckt logic_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* SUPPLIES
vlogic vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* SEQUENCE
* Track until 20 ns, count until 100 ns, sample at 100 ns, capture at 110 ns, hold at 120 ns,
* and the same again 100 ns later, which the gate must close on as well.
vphis phis_src 0 pwl(0 {vdd} 19.9n {vdd} 20.1n 0 99.9n 0 100.1n {vdd} 119.9n {vdd} 120.1n 0
+ 199.9n 0 200.1n {vdd} 219.9n {vdd} 220.1n 0)
venable enable_src 0 pwl(0 {vdd} 99.9n {vdd} 100.1n 0 109.9n 0 110.1n {vdd}
+ 199.9n {vdd} 200.1n 0 209.9n 0 210.1n {vdd})
vclear clear_src 0 pwl(0 {vdd} 19.9n {vdd} 20.1n 0 109.9n 0 110.1n {vdd} 119.9n {vdd} 120.1n 0
+ 209.9n 0 210.1n {vdd} 219.9n {vdd} 220.1n 0)
vcal cal_src 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0)
xb1 phis_src phis_req vdd 0 logic_buffer
xb2 enable_src count_enable vdd 0 logic_buffer
xb3 clear_src count_clear vdd 0 logic_buffer
xb4 cal_src cal vdd 0 logic_buffer

* DEVICE UNDER TEST
xdut phis_req count_enable count_clear cal trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr
+ vdd_driver 0 clock_driver

* FINE QUANTIZER ON PHIBUF
* Phases held still, half the odd ones high, low level by corner as in the readout decks
.param vtail={vdd < 1.75 ? 0.3 : (vdd > 1.85 ? 1.0 : 0.6)}
vhigh high_source 0 {vdd}
vlow low_source 0 {vtail}
rp1 high_source ph1 300
rp2 low_source ph2 300
rp3 high_source ph3 300
rp4 low_source ph4 300
rp5 high_source ph5 300
rp6 low_source ph6 300
rp7 high_source ph7 300
rp8 low_source ph8 300
rp9 low_source ph9 300
rp10 high_source ph10 300
rp11 low_source ph11 300
rp12 high_source ph12 300
rp13 low_source ph13 300
rp14 high_source ph14 300
rp15 low_source ph15 300
rp16 high_source ph16 300
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd 0 fine_quantizer

* LOAD ESTIMATES
cl_trk_vin trk_vin 0 40f
cl_trk_cal trk_cal 0 40f
cl_bp bp 0 100f
cl_rst rst 0 150f
cl_rstb rstb 0 150f
cl_phibuf phibuf 0 15f
cl_cnt_en cnt_en 0 10f
cl_cnt_clr cnt_clr 0 40f

.control
set num_threads=1
save vdd phis_req count_enable count_clear trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr i(vdriver)
+ xfq.x1.out_a xfq.x8.out_b
* EVERY NODE OF CLOCK_DRIVER FOR THE PAIR CHECK
save bp cal cnt_clr cnt_en count_clear phibuf phis_req rst
+ rstb trk_cal trk_vin vdd_driver xdut.bp_n xdut.bpg_mid xdut.cal_n xdut.cal_track_n
+ xdut.clear_n xdut.gate_n xdut.gate_stack xdut.hd1 xdut.hd1_bottom xdut.hd1_top xdut.hd2_bottom xdut.hd2_top
+ xdut.hd3 xdut.hd3_bottom xdut.hd3_top xdut.hd4 xdut.hd4_bottom xdut.hd4_top xdut.hd5 xdut.hd5_bottom
+ xdut.hd5_top xdut.hold_late xdut.pb_tap xdut.pbd1 xdut.pbd1_bottom xdut.pbd1_top xdut.pbd2 xdut.pbd2_bottom
+ xdut.pbd2_top xdut.pbd3 xdut.pbd3_bottom xdut.pbd3_top xdut.pbd4 xdut.pbg_mid xdut.pblate_n xdut.pbpulse_n
+ xdut.pulse_done xdut.pulse_done_n xdut.release_late xdut.rep_drain_a xdut.rep_drain_b xdut.rep_latch_tail xdut.rep_out_a xdut.rep_out_b
+ xdut.rep_phibuf_b xdut.rep_strobe xdut.rep_tail xdut.reset_a xdut.reset_b xdut.reset_n xdut.rsg_mid xdut.tcg_mid1
+ xdut.tcg_mid2 xdut.tvg_mid1 xdut.tvg_mid2 xdut.tw1 xdut.tw2 xdut.tw2_bottom xdut.tw2_top xdut.twg_mid
+ xdut.vin_n xdut.window
tran 2p 225n 0 5p

* LEVELS
let phis = v(phis_req) / v(vdd)
let enable = v(count_enable) / v(vdd)
let clear = v(count_clear) / v(vdd)
let pulse = v(phibuf) / v(vdd)
let stop = v(cnt_en) / v(vdd)
let cleared = v(cnt_clr) / v(vdd)
let vin_track = v(trk_vin) / v(vdd)
let cal_track = v(trk_cal) / v(vdd)
let plate = v(bp) / v(vdd)
let reset = v(rst) / v(vdd)
let reset_b = v(rstb) / v(vdd)
let first_latch = v(xfq.x1.out_a) / v(vdd)
let last_latch = v(xfq.x8.out_b) / v(vdd)

* SAMPLING EDGE AT 100 NS
meas tran t_phis_rise when phis=0.5 rise=1 td=90n
meas tran t_pulse_rise when pulse=0.5 rise=1 td=90n
meas tran t_pulse_fall when pulse=0.5 fall=1 td=90n
meas tran t_pulse_low when pulse=0.1 fall=1 td=90n
meas tran t_pulse_r10 when pulse=0.1 rise=1 td=90n
meas tran t_pulse_r90 when pulse=0.9 rise=1 td=90n
meas tran t_stop when stop=0.5 fall=1 td=90n
meas tran t_stop_f90 when stop=0.9 fall=1 td=90n
meas tran t_stop_f10 when stop=0.1 fall=1 td=90n
meas tran stop_leak max stop from=101n to=109.5n
meas tran t_first_decision when first_latch=0.5 rise=1 td=90n
meas tran t_last_decision when last_latch=0.5 rise=1 td=90n
meas tran t_pulse_f90 when pulse=0.9 fall=1 td=90n
meas tran t_track_start when vin_track=0.1 rise=1 td=90n
meas tran t_track_r90 when vin_track=0.9 rise=1 td=90n
meas tran t_plate_rise when plate=0.5 rise=1 td=90n
meas tran t_track_rise when vin_track=0.5 rise=1 td=90n
meas tran t_reset_start when reset=0.1 rise=1 td=90n
meas tran t_reset_rise when reset=0.5 rise=1 td=90n
meas tran t_reset_b_fall when reset_b=0.5 fall=1 td=90n
meas tran t_reset_r10 when reset=0.1 rise=1 td=90n
meas tran t_reset_r90 when reset=0.9 rise=1 td=90n
meas tran t_reset_b_f90 when reset_b=0.9 fall=1 td=90n
meas tran t_reset_b_f10 when reset_b=0.1 fall=1 td=90n
meas tran cal_track_leak max cal_track from=100n to=121n
meas tran cal_track_high min cal_track from=10n to=19n
meas tran vin_track_leak max vin_track from=0 to=19n

* CAPTURE EDGE AT 110 NS
meas tran t_cleared when cleared=0.5 rise=1 td=105n
meas tran t_reopen when stop=0.5 rise=1 td=105n

* SECOND SAMPLING EDGE AT 200 NS
meas tran t_pulse_rise2 when pulse=0.5 rise=1 td=190n
meas tran t_stop2 when stop=0.5 fall=1 td=190n
meas tran t_first_decision2 when first_latch=0.5 rise=1 td=190n
meas tran t_last_decision2 when last_latch=0.5 rise=1 td=190n
meas tran stop_leak2 max stop from=201n to=209.5n

* HOLD EDGE AT 120 NS
meas tran t_phis_fall when phis=0.5 fall=1 td=115n
meas tran t_track_fall when vin_track=0.5 fall=1 td=115n
meas tran t_track_f90 when vin_track=0.9 fall=1 td=115n
meas tran t_track_f10 when vin_track=0.1 fall=1 td=115n
meas tran t_plate_fall when plate=0.5 fall=1 td=115n
meas tran t_reset_fall when reset=0.5 fall=1 td=115n
meas tran t_reset_b_rise when reset_b=0.5 rise=1 td=115n
meas tran t_reset_f90 when reset=0.9 fall=1 td=115n
meas tran t_reset_f10 when reset=0.1 fall=1 td=115n
meas tran t_reset_b_r10 when reset_b=0.1 rise=1 td=115n
meas tran t_reset_b_r90 when reset_b=0.9 rise=1 td=115n

* SUPPLY
meas tran supply_current avg i(vdriver) from=20n to=120n

let phibuf_delay_ps = (t_pulse_rise - t_phis_rise) * 1e12
let phibuf_width_ns = (t_pulse_fall - t_pulse_rise) * 1e9
let phibuf_rise_ps = (t_pulse_r90 - t_pulse_r10) * 1e12
let phibuf_fall_ps = (t_pulse_low - t_pulse_f90) * 1e12
let stop_skew_ps = (t_stop - t_pulse_rise) * 1e12
let decision_ps = ((t_first_decision + t_last_decision) / 2 - t_pulse_rise) * 1e12
let gate_skew_ps = (t_stop - (t_first_decision + t_last_decision) / 2) * 1e12
let gate_skew2_ps = (t_stop2 - (t_first_decision2 + t_last_decision2) / 2) * 1e12
let stop_skew2_ps = (t_stop2 - t_pulse_rise2) * 1e12
let cnt_en_fall_ps = (t_stop_f10 - t_stop_f90) * 1e12
let track_after_phibuf_ps = (t_track_start - t_pulse_low) * 1e12
let trk_rise_ps = (t_track_r90 - t_track_start) * 1e12
let bp_rise_after_track_ps = (t_plate_rise - t_track_rise) * 1e12
let rst_after_phibuf_ps = (t_reset_start - t_pulse_low) * 1e12
let rst_skew_rise_ps = (t_reset_rise - t_reset_b_fall) * 1e12
let rst_rise_ps = (t_reset_r90 - t_reset_r10) * 1e12
let reopen_after_clear_ns = (t_reopen - t_cleared) * 1e9
let track_fall_delay_ps = (t_track_fall - t_phis_fall) * 1e12
let trk_fall_ps = (t_track_f10 - t_track_f90) * 1e12
let bp_after_track_ns = (t_plate_fall - t_track_fall) * 1e9
let release_after_bp_ns = (t_reset_fall - t_plate_fall) * 1e9
let release_after_phis_ns = (t_reset_fall - t_phis_fall) * 1e9
let rst_skew_fall_ps = (t_reset_fall - t_reset_b_rise) * 1e12
let rst_fall_ps = (t_reset_f10 - t_reset_f90) * 1e12
let rstb_fall_ps = (t_reset_b_f10 - t_reset_b_f90) * 1e12
let rstb_rise_ps = (t_reset_b_r90 - t_reset_b_r10) * 1e12
let supply_ua = -supply_current * 1e6
echo "phibuf_delay_ps = $&phibuf_delay_ps"
echo "phibuf_width_ns = $&phibuf_width_ns"
echo "phibuf_rise_ps = $&phibuf_rise_ps"
echo "phibuf_fall_ps = $&phibuf_fall_ps"
echo "stop_skew_ps = $&stop_skew_ps"
echo "decision_ps = $&decision_ps"
echo "gate_skew_ps = $&gate_skew_ps"
echo "gate_skew2_ps = $&gate_skew2_ps"
echo "stop_skew2_ps = $&stop_skew2_ps"
echo "stop_leak = $&stop_leak"
echo "stop_leak2 = $&stop_leak2"
echo "cnt_en_fall_ps = $&cnt_en_fall_ps"
echo "track_after_phibuf_ps = $&track_after_phibuf_ps"
echo "trk_rise_ps = $&trk_rise_ps"
echo "bp_rise_after_track_ps = $&bp_rise_after_track_ps"
echo "rst_after_phibuf_ps = $&rst_after_phibuf_ps"
echo "rst_skew_rise_ps = $&rst_skew_rise_ps"
echo "rst_rise_ps = $&rst_rise_ps"
echo "reopen_after_clear_ns = $&reopen_after_clear_ns"
echo "track_fall_delay_ps = $&track_fall_delay_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "bp_after_track_ns = $&bp_after_track_ns"
echo "release_after_bp_ns = $&release_after_bp_ns"
echo "release_after_phis_ns = $&release_after_phis_ns"
echo "rst_skew_fall_ps = $&rst_skew_fall_ps"
echo "rst_fall_ps = $&rst_fall_ps"
echo "rstb_fall_ps = $&rstb_fall_ps"
echo "rstb_rise_ps = $&rstb_rise_ps"
echo "supply_ua = $&supply_ua"

* TERMINAL PAIRS
* Every pair of terminals of every clock_driver device after the first nanosecond. The list
* comes from the netlist of clock_driver and must be made again when the cell changes.
let window = time ge 1e-9
let pair_max = 0
let across = 0
let across = vecmax(abs(0 - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd3)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd3) - v(xdut.pbd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd3)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pblate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd4) - v(xdut.pblate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pblate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pb_tap)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pb_tap) - v(xdut.pblate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pb_tap)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pblate_n) - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(phis_req)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.pbg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbg_mid) - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbg_mid) - v(xdut.pblate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phibuf) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phibuf) - v(xdut.pbpulse_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(phibuf)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_drain_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_a) - v(xdut.rep_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_drain_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_drain_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_b) - v(xdut.rep_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_strobe)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_strobe) - v(xdut.rep_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_drain_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_strobe)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_a) - v(xdut.rep_strobe)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_b) - v(xdut.rep_strobe)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_latch_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_phibuf_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_latch_tail) - v(xdut.rep_phibuf_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_out_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_latch_tail) - v(xdut.rep_out_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_latch_tail) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_out_a) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_out_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_a) - v(xdut.rep_out_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_drain_b) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phibuf) - v(xdut.rep_phibuf_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_phibuf_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rep_phibuf_b) - v(xdut.rep_strobe)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(cnt_en)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_en) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.gate_stack)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.gate_stack) - v(xdut.rep_out_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_en) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_en) - v(xdut.gate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_en) - v(xdut.gate_stack)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.gate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.gate_n) - v(xdut.gate_stack)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.gate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(cnt_clr)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_clr) - v(xdut.gate_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(count_clear) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(count_clear) - v(xdut.clear_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.clear_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(count_clear)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.clear_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_clr) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cnt_clr) - v(xdut.clear_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tw1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pb_tap) - v(xdut.tw1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tw1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tw2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tw2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tw2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tw2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pulse_done_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tw2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done_n) - v(xdut.tw2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pulse_done_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tw2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pulse_done)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.pulse_done_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pulse_done)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done_n) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.twg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.twg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.twg_mid) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done_n) - v(xdut.twg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cal) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cal) - v(xdut.cal_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.cal_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(cal)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.cal_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.cal_n) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tvg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.tvg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tvg_mid1) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tvg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.tvg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.tvg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tvg_mid1) - v(xdut.tvg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.cal_n) - v(xdut.tvg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(trk_vin) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(trk_vin) - v(xdut.vin_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(trk_vin)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.cal_track_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.cal_track_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.cal_track_n) - v(xdut.pulse_done)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cal) - v(xdut.cal_track_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.cal_track_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tcg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.tcg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.cal_track_n) - v(xdut.tcg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.tcg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.tcg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pulse_done) - v(xdut.tcg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tcg_mid1) - v(xdut.tcg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(cal) - v(xdut.tcg_mid2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(trk_cal) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(trk_cal) - v(xdut.cal_track_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(trk_cal)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd4_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd4_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd4_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd4_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd5_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd5_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd5_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd5_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd5)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.release_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd5) - v(xdut.release_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd5)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.release_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.bp_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.bp_n) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.bp_n) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.bp_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.bpg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.bp_n) - v(xdut.bpg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.bpg_mid) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.bpg_mid) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(bp) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(bp) - v(xdut.bp_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(bp)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.reset_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.release_late) - v(xdut.reset_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.reset_n) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.reset_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rsg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.release_late) - v(xdut.rsg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.reset_n) - v(xdut.rsg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.rsg_mid) - v(xdut.window)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.reset_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.reset_a) - v(xdut.reset_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.reset_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.reset_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.reset_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.reset_b) - v(xdut.reset_n)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.reset_a) - v(xdut.reset_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(rst) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(rst) - v(xdut.reset_b)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(rst)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(rstb) - v(vdd_driver)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(rstb) - v(xdut.reset_a)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(rstb)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.pbd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.pbd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd1) - v(xdut.pbd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.pbd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd1) - v(xdut.pbd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.pbd2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd1) - v(xdut.pbd2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd1) - v(xdut.pbd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd2) - v(xdut.pbd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.pbd2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd1) - v(xdut.pbd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd2) - v(xdut.pbd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd2) - v(xdut.pbd3)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd2) - v(xdut.pbd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd3) - v(xdut.pbd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd2) - v(xdut.pbd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.pbd3) - v(xdut.pbd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.hd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.hd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd1) - v(xdut.hd1_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(phis_req) - v(xdut.hd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd1) - v(xdut.hd1_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd1) - v(xdut.hd2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd1) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd2_top) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd1) - v(xdut.hd2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd2_bottom) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd3)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hd3_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3_top) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd3)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hd3_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3_bottom) - v(xdut.hold_late)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.hd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hd4_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd4) - v(xdut.hd4_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.hd4)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd3) - v(xdut.hd4_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd4) - v(xdut.hd4_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd4) - v(xdut.hd5)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd4) - v(xdut.hd5_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd5) - v(xdut.hd5_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd4) - v(xdut.hd5_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.hd5) - v(xdut.hd5_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tw1) - v(xdut.tw2)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tw1) - v(xdut.tw2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tw2) - v(xdut.tw2_top)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tw1) - v(xdut.tw2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(xdut.tw2) - v(xdut.tw2_bottom)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tvg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.tcg_mid1)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.bpg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(v(vdd_driver) - v(xdut.rsg_mid)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
let across = vecmax(abs(0 - v(xdut.rep_latch_tail)) * window)
let pair_max = pair_max + (across - pair_max) * (across gt pair_max)
echo "driver_max_pair_v = $&pair_max"
.endc
.end
