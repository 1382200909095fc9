.subckt elkvco_core vin vrefp vrefn phis_req count_enable count_clear cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 sel32
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd vss

* CLOCKS
xclk phis_req count_enable count_clear cal trk_vin trk_cal bp rst rstb phibuf cnt_en cnt_clr vdd vss clock_driver

* INPUT PATH
xsamp vin cal_bus vrefn hold trk_vin trk_cal bp vdd vss sampler
xref vrefp vrefn cal_bus cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 sel32
+ vdd vss reference_string

* RING AND READOUT
xring hold rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd vss ring_core
xfq ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 phibuf fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd vss fine_quantizer
xcnt ph1 ph2 cnt_en cnt_clr ca0 ca1 ca2 ca3 ca4 ca5 ca6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vdd vss ripple_counter

* WIRE ESTIMATES
* hold node and calibration bus cross the input path; clocks run the length of the core
cw_hold hold vss 5f
cw_bus cal_bus vss 10f
cw_trkv trk_vin vss 10f
cw_trkc trk_cal vss 10f
cw_bp bp vss 10f
cw_rst rst vss 15f
cw_rstb rstb vss 15f
cw_phibuf phibuf vss 15f
cw_en cnt_en vss 5f
cw_clr cnt_clr vss 10f
.ends elkvco_core
