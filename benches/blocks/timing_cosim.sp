* elkvco logic run inside ngspice through d_cosim with known inputs

* LOGIC AND BRIDGES
* Bridge and model delays are cut from their 1 ns defaults to keep the CLK timing.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/elkvco_cosim"] delay=10p

ain [clk rst_n fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7
+ count_a0 count_a1 count_a2 count_a3 count_a4 count_a5 count_a6
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6]
+ [clk_d rst_n_d fq0_d fq1_d fq2_d fq3_d fq4_d fq5_d fq6_d fq7_d
+ count_a0_d count_a1_d count_a2_d count_a3_d count_a4_d count_a5_d count_a6_d
+ count_b0_d count_b1_d count_b2_d count_b3_d count_b4_d count_b5_d count_b6_d] to_logic

* d_cosim maps the first net of a list to the highest bit of the Verilog vector,
* so each vector is listed from its highest bit down.
alogic [count_b6_d count_b5_d count_b4_d count_b3_d count_b2_d count_b1_d count_b0_d
+ count_a6_d count_a5_d count_a4_d count_a3_d count_a2_d count_a1_d count_a0_d
+ fq7_d fq6_d fq5_d fq4_d fq3_d fq2_d fq1_d fq0_d rst_n_d clk_d]
+ [raw_valid_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d
+ count_clear_d count_enable_d phis_req_d] sequencer

aout [phis_req_d count_enable_d count_clear_d raw0_d raw1_d raw2_d raw3_d raw4_d raw5_d
+ raw6_d raw7_d raw8_d raw9_d raw10_d raw_valid_d]
+ [phis_req count_enable count_clear raw0 raw1 raw2 raw3 raw4 raw5
+ raw6 raw7 raw8 raw9 raw10 raw_valid] from_logic

* CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 19.9n 200p 200p 9.8n 20n)
Vrst rst_n 0 pwl(0 0 30n 0 30.2n {vdd})

* FINE CODE AND COUNTS
* 485 steps (P = 5, count_a read) until 180 ns, then 1234 steps (P = 2, count_b read)
Vfq0 fq0 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vfq1 fq1 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vfq2 fq2 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vfq3 fq3 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vfq4 fq4 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vfq5 fq5 0 pwl(0 0 180n 0 180.2n 0)
Vfq6 fq6 0 pwl(0 0 180n 0 180.2n 0)
Vfq7 fq7 0 pwl(0 0 180n 0 180.2n 0)
Vcount_a0 count_a0 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vcount_a1 count_a1 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vcount_a2 count_a2 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vcount_a3 count_a3 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vcount_a4 count_a4 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vcount_a5 count_a5 0 pwl(0 0 180n 0 180.2n 0)
Vcount_a6 count_a6 0 pwl(0 0 180n 0 180.2n {vdd})
Vcount_b0 count_b0 0 pwl(0 0 180n 0 180.2n {vdd})
Vcount_b1 count_b1 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vcount_b2 count_b2 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vcount_b3 count_b3 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd})
Vcount_b4 count_b4 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
Vcount_b5 count_b5 0 pwl(0 0 180n 0 180.2n 0)
Vcount_b6 count_b6 0 pwl(0 0 180n 0 180.2n {vdd})

.control
set num_threads=1
save vdd phis_req count_enable count_clear raw_valid raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10
tran 50p 250n 0 50p

* LOGIC LEVELS
let phis = v(phis_req) / v(vdd)
let enable = v(count_enable) / v(vdd)
let clear = v(count_clear) / v(vdd)
let valid = v(raw_valid) / v(vdd)
let raw = (v(raw0) + 2*v(raw1) + 4*v(raw2) + 8*v(raw3) + 16*v(raw4) + 32*v(raw5) + 64*v(raw6) + 128*v(raw7) + 256*v(raw8) + 512*v(raw9) + 1024*v(raw10)) / v(vdd)

* RESET STATE
meas tran reset_phis_req find phis at=25n
meas tran reset_count_enable find enable at=25n
meas tran reset_count_clear find clear at=25n
meas tran reset_raw_valid find valid at=25n

* SEQUENCE
* The conversion edge is the rising CLK edge at 120 ns, so 120 ns is taken off every time.
meas tran release when phis=0.5 fall=1
meas tran phis_rise when phis=0.5 rise=1 td=110n
meas tran enable_fall when enable=0.5 fall=1 td=110n
meas tran enable_rise when enable=0.5 rise=1 td=110n
meas tran clear_rise when clear=0.5 rise=1 td=110n
meas tran valid_rise when valid=0.5 rise=1 td=110n
meas tran phis_fall when phis=0.5 fall=1 td=110n
meas tran clear_fall when clear=0.5 fall=1 td=110n
meas tran enable_min_counting min enable from=141n to=220n

* DECODED CODES
meas tran raw_first find raw at=135n
meas tran raw_second find raw at=235n

let release_ns = release * 1e9
let phis_rise_ns = phis_rise * 1e9 - 120
let enable_fall_ns = enable_fall * 1e9 - 120
let enable_rise_ns = enable_rise * 1e9 - 120
let clear_rise_ns = clear_rise * 1e9 - 120
let valid_rise_ns = valid_rise * 1e9 - 120
let phis_fall_ns = phis_fall * 1e9 - 120
let clear_fall_ns = clear_fall * 1e9 - 120
echo "release_ns = $&release_ns"
echo "phis_rise_ns = $&phis_rise_ns"
echo "enable_fall_ns = $&enable_fall_ns"
echo "enable_rise_ns = $&enable_rise_ns"
echo "clear_rise_ns = $&clear_rise_ns"
echo "valid_rise_ns = $&valid_rise_ns"
echo "phis_fall_ns = $&phis_fall_ns"
echo "clear_fall_ns = $&clear_fall_ns"
.endc
.end
