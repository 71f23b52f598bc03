* Buscam supply steps in precharge, at the AZ-open edge and in evaluate (typed out by scripts/gen_macro_benches.py; edit the script, not this file)

.include $ROOT/spice/tcam_word.sp
.include $ROOT/spice/ml_slice.sp
.include $ROOT/spice/buscam_core.sp

.csparam vhalf={vdd/2}

* supply through 1 Ohm
.param astep=0.1
* supply steps of astep with 0.5 ns edges
Vsupply vdd_src 0 pwl(0.000n {vdd} 22.000n {vdd} 22.500n {vdd+astep} 32.000n {vdd+astep} 32.500n
+ {vdd} 42.000n {vdd} 42.500n {vdd+astep} 52.000n {vdd+astep} 52.500n {vdd} 62.000n {vdd} 62.500n
+ {vdd-astep} 72.000n {vdd-astep} 72.500n {vdd} 82.000n {vdd} 82.500n {vdd-astep} 92.000n
+ {vdd-astep} 92.500n {vdd} 105.000n {vdd} 105.500n {vdd+astep} 112.000n {vdd+astep} 112.500n {vdd}
+ 125.000n {vdd} 125.500n {vdd+astep} 132.000n {vdd+astep} 132.500n {vdd} 145.000n {vdd} 145.500n
+ {vdd-astep} 152.000n {vdd-astep} 152.500n {vdd} 165.000n {vdd} 165.500n {vdd-astep} 172.000n
+ {vdd-astep} 172.500n {vdd} 186.500n {vdd} 187.000n {vdd+astep} 192.000n {vdd+astep} 192.500n {vdd}
+ 206.500n {vdd} 207.000n {vdd+astep} 212.000n {vdd+astep} 212.500n {vdd} 226.500n {vdd} 227.000n
+ {vdd-astep} 232.000n {vdd-astep} 232.500n {vdd} 246.500n {vdd} 247.000n {vdd-astep} 252.000n
+ {vdd-astep} 252.500n {vdd})
Rsupply vdd_src vdd 1

* clock gate idle, header on and outputs released from the start
Vclk clk_src 0 0
Rclk clk_src clk_pin 50
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 50
Vrun run_src 0 {vdd}
Rrun run_src run 2k
Vwake1 wake1_src 0 {vdd}
Rwake1 wake1_src wake1 2k
Vwake2 wake2_src 0 {vdd}
Rwake2 wake2_src wake2 2k
Vawake awake_src 0 {vdd}
Rawake awake_src awake 2k

* sequencer outputs as sources, 2 kOhm and 150 ps edges like its dac bridges
Veval eval_src 0 pwl(0.000n {0} 5.000n {0} 5.150n {vdd} 10.000n {vdd} 10.150n {0} 25.000n {0}
+ 25.150n {vdd} 30.000n {vdd} 30.150n {0} 45.000n {0} 45.150n {vdd} 50.000n {vdd} 50.150n {0}
+ 65.000n {0} 65.150n {vdd} 70.000n {vdd} 70.150n {0} 85.000n {0} 85.150n {vdd} 90.000n {vdd}
+ 90.150n {0} 105.000n {0} 105.150n {vdd} 110.000n {vdd} 110.150n {0} 125.000n {0} 125.150n {vdd}
+ 130.000n {vdd} 130.150n {0} 145.000n {0} 145.150n {vdd} 150.000n {vdd} 150.150n {0} 165.000n {0}
+ 165.150n {vdd} 170.000n {vdd} 170.150n {0} 185.000n {0} 185.150n {vdd} 190.000n {vdd} 190.150n {0}
+ 205.000n {0} 205.150n {vdd} 210.000n {vdd} 210.150n {0} 225.000n {0} 225.150n {vdd} 230.000n {vdd}
+ 230.150n {0} 245.000n {0} 245.150n {vdd} 250.000n {vdd} 250.150n {0})
Reval eval_src eval 2k
Vwen wen_src 0 pwl(0.000n {0} 5.000n {0} 5.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwen wen_src wen 2k
Vkey_q0 key_q0_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 40.000n {vdd} 40.150n {0} 60.000n {0}
+ 60.150n {vdd} 80.000n {vdd} 80.150n {0} 100.000n {0} 100.150n {vdd} 120.000n {vdd} 120.150n {0}
+ 140.000n {0} 140.150n {vdd} 160.000n {vdd} 160.150n {0} 180.000n {0} 180.150n {vdd} 200.000n {vdd}
+ 200.150n {0} 220.000n {0} 220.150n {vdd} 240.000n {vdd} 240.150n {0})
Rkey_q0 key_q0_src key_q0 2k
Vkey_q1 key_q1_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q1 key_q1_src key_q1 2k
Vkey_q2 key_q2_src 0 pwl(0.000n {0})
Rkey_q2 key_q2_src key_q2 2k
Vkey_q3 key_q3_src 0 pwl(0.000n {0})
Rkey_q3 key_q3_src key_q3 2k
Vkey_q4 key_q4_src 0 pwl(0.000n {0})
Rkey_q4 key_q4_src key_q4 2k
Vkey_q5 key_q5_src 0 pwl(0.000n {0})
Rkey_q5 key_q5_src key_q5 2k
Vkey_q6 key_q6_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q6 key_q6_src key_q6 2k
Vkey_q7 key_q7_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q7 key_q7_src key_q7 2k
Vkey_q8 key_q8_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q8 key_q8_src key_q8 2k
Vkey_q9 key_q9_src 0 pwl(0.000n {0})
Rkey_q9 key_q9_src key_q9 2k
Vkey_q10 key_q10_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q10 key_q10_src key_q10 2k
Vkey_q11 key_q11_src 0 pwl(0.000n {0})
Rkey_q11 key_q11_src key_q11 2k
Vkey_q12 key_q12_src 0 pwl(0.000n {0})
Rkey_q12 key_q12_src key_q12 2k
Vkey_q13 key_q13_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q13 key_q13_src key_q13 2k
Vkey_q14 key_q14_src 0 pwl(0.000n {0})
Rkey_q14 key_q14_src key_q14 2k
Vkey_q15 key_q15_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkey_q15 key_q15_src key_q15 2k
Vkcare_q0 kcare_q0_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q0 kcare_q0_src kcare_q0 2k
Vkcare_q1 kcare_q1_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q1 kcare_q1_src kcare_q1 2k
Vkcare_q2 kcare_q2_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q2 kcare_q2_src kcare_q2 2k
Vkcare_q3 kcare_q3_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q3 kcare_q3_src kcare_q3 2k
Vkcare_q4 kcare_q4_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q4 kcare_q4_src kcare_q4 2k
Vkcare_q5 kcare_q5_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q5 kcare_q5_src kcare_q5 2k
Vkcare_q6 kcare_q6_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q6 kcare_q6_src kcare_q6 2k
Vkcare_q7 kcare_q7_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q7 kcare_q7_src kcare_q7 2k
Vkcare_q8 kcare_q8_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q8 kcare_q8_src kcare_q8 2k
Vkcare_q9 kcare_q9_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q9 kcare_q9_src kcare_q9 2k
Vkcare_q10 kcare_q10_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q10 kcare_q10_src kcare_q10 2k
Vkcare_q11 kcare_q11_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q11 kcare_q11_src kcare_q11 2k
Vkcare_q12 kcare_q12_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q12 kcare_q12_src kcare_q12 2k
Vkcare_q13 kcare_q13_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q13 kcare_q13_src kcare_q13 2k
Vkcare_q14 kcare_q14_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q14 kcare_q14_src kcare_q14 2k
Vkcare_q15 kcare_q15_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd})
Rkcare_q15 kcare_q15_src kcare_q15 2k
Vdata_q0 data_q0_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q0 data_q0_src data_q0 2k
Vdata_q1 data_q1_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q1 data_q1_src data_q1 2k
Vdata_q2 data_q2_src 0 pwl(0.000n {0})
Rdata_q2 data_q2_src data_q2 2k
Vdata_q3 data_q3_src 0 pwl(0.000n {0})
Rdata_q3 data_q3_src data_q3 2k
Vdata_q4 data_q4_src 0 pwl(0.000n {0})
Rdata_q4 data_q4_src data_q4 2k
Vdata_q5 data_q5_src 0 pwl(0.000n {0})
Rdata_q5 data_q5_src data_q5 2k
Vdata_q6 data_q6_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q6 data_q6_src data_q6 2k
Vdata_q7 data_q7_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q7 data_q7_src data_q7 2k
Vdata_q8 data_q8_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q8 data_q8_src data_q8 2k
Vdata_q9 data_q9_src 0 pwl(0.000n {0})
Rdata_q9 data_q9_src data_q9 2k
Vdata_q10 data_q10_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q10 data_q10_src data_q10 2k
Vdata_q11 data_q11_src 0 pwl(0.000n {0})
Rdata_q11 data_q11_src data_q11 2k
Vdata_q12 data_q12_src 0 pwl(0.000n {0})
Rdata_q12 data_q12_src data_q12 2k
Vdata_q13 data_q13_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q13 data_q13_src data_q13 2k
Vdata_q14 data_q14_src 0 pwl(0.000n {0})
Rdata_q14 data_q14_src data_q14 2k
Vdata_q15 data_q15_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rdata_q15 data_q15_src data_q15 2k
Vcare_q0 care_q0_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q0 care_q0_src care_q0 2k
Vcare_q1 care_q1_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q1 care_q1_src care_q1 2k
Vcare_q2 care_q2_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q2 care_q2_src care_q2 2k
Vcare_q3 care_q3_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q3 care_q3_src care_q3 2k
Vcare_q4 care_q4_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q4 care_q4_src care_q4 2k
Vcare_q5 care_q5_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q5 care_q5_src care_q5 2k
Vcare_q6 care_q6_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q6 care_q6_src care_q6 2k
Vcare_q7 care_q7_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q7 care_q7_src care_q7 2k
Vcare_q8 care_q8_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q8 care_q8_src care_q8 2k
Vcare_q9 care_q9_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q9 care_q9_src care_q9 2k
Vcare_q10 care_q10_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q10 care_q10_src care_q10 2k
Vcare_q11 care_q11_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q11 care_q11_src care_q11 2k
Vcare_q12 care_q12_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q12 care_q12_src care_q12 2k
Vcare_q13 care_q13_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q13 care_q13_src care_q13 2k
Vcare_q14 care_q14_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q14 care_q14_src care_q14 2k
Vcare_q15 care_q15_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd})
Rcare_q15 care_q15_src care_q15 2k
Vwl_req0 wl_req0_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req0 wl_req0_src wl_req0 2k
Vwl_req1 wl_req1_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req1 wl_req1_src wl_req1 2k
Vwl_req2 wl_req2_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req2 wl_req2_src wl_req2 2k
Vwl_req3 wl_req3_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req3 wl_req3_src wl_req3 2k
Vwl_req4 wl_req4_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req4 wl_req4_src wl_req4 2k
Vwl_req5 wl_req5_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req5 wl_req5_src wl_req5 2k
Vwl_req6 wl_req6_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req6 wl_req6_src wl_req6 2k
Vwl_req7 wl_req7_src 0 pwl(0.000n {0} 0.000n {0} 0.150n {vdd} 10.000n {vdd} 10.150n {0})
Rwl_req7 wl_req7_src wl_req7 2k

Xcore clk_pin sleep run clk eval wen key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8
+ key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 kcare_q0 kcare_q1 kcare_q2 kcare_q3
+ kcare_q4 kcare_q5 kcare_q6 kcare_q7 kcare_q8 kcare_q9 kcare_q10 kcare_q11 kcare_q12 kcare_q13
+ kcare_q14 kcare_q15 data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8
+ data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15 care_q0 care_q1 care_q2 care_q3
+ care_q4 care_q5 care_q6 care_q7 care_q8 care_q9 care_q10 care_q11 care_q12 care_q13 care_q14
+ care_q15 wl_req0 wl_req1 wl_req2 wl_req3 wl_req4 wl_req5 wl_req6 wl_req7 wake1 wake2 awake match0
+ match1 match2 match3 match4 match5 match6 match7 vdd 0 buscam_core
* output pin loads
Cmatch0 match0 0 10f
Cmatch1 match1 0 10f
Cmatch2 match2 0 10f
Cmatch3 match3 0 10f
Cmatch4 match4 0 10f
Cmatch5 match5 0 10f
Cmatch6 match6 0 10f
Cmatch7 match7 0 10f

.control
set num_threads=1
save v(match0) v(xcore.lat)
tran 10p 261.0n
let errors = 0
meas tran r0c0 find v(match0) at=33.000n
let got = r0c0 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in precharge on a match: latched $&got"
meas tran r0c1 find v(match0) at=53.000n
let got = r0c1 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in precharge on a miss: latched $&got"
meas tran r0c2 find v(match0) at=73.000n
let got = r0c2 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in precharge on a match: latched $&got"
meas tran r0c3 find v(match0) at=93.000n
let got = r0c3 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in precharge on a miss: latched $&got"
meas tran r0c4 find v(match0) at=113.000n
let got = r0c4 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in az_open on a match: latched $&got"
meas tran r0c5 find v(match0) at=133.000n
let got = r0c5 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in az_open on a miss: latched $&got"
meas tran r0c6 find v(match0) at=153.000n
let got = r0c6 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in az_open on a match: latched $&got"
meas tran r0c7 find v(match0) at=173.000n
let got = r0c7 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in az_open on a miss: latched $&got"
meas tran r0c8 find v(match0) at=193.000n
let got = r0c8 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in evaluate on a match: latched $&got"
meas tran r0c9 find v(match0) at=213.000n
let got = r0c9 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in evaluate on a miss: latched $&got"
meas tran r0c10 find v(match0) at=233.000n
let got = r0c10 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in evaluate on a match: latched $&got"
meas tran r0c11 find v(match0) at=253.000n
let got = r0c11 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in evaluate on a miss: latched $&got"
echo "errors = $&errors"
alterparam astep=0.15
reset
tran 10p 261.0n
let errors_150mv = 0
meas tran r1c0 find v(match0) at=33.000n
let got = r1c0 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in precharge on a match: latched $&got"
meas tran r1c1 find v(match0) at=53.000n
let got = r1c1 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in precharge on a miss: latched $&got"
meas tran r1c2 find v(match0) at=73.000n
let got = r1c2 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in precharge on a match: latched $&got"
meas tran r1c3 find v(match0) at=93.000n
let got = r1c3 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in precharge on a miss: latched $&got"
meas tran r1c4 find v(match0) at=113.000n
let got = r1c4 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in az_open on a match: latched $&got"
meas tran r1c5 find v(match0) at=133.000n
let got = r1c5 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in az_open on a miss: latched $&got"
meas tran r1c6 find v(match0) at=153.000n
let got = r1c6 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in az_open on a match: latched $&got"
meas tran r1c7 find v(match0) at=173.000n
let got = r1c7 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in az_open on a miss: latched $&got"
meas tran r1c8 find v(match0) at=193.000n
let got = r1c8 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in evaluate on a match: latched $&got"
meas tran r1c9 find v(match0) at=213.000n
let got = r1c9 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in evaluate on a miss: latched $&got"
meas tran r1c10 find v(match0) at=233.000n
let got = r1c10 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in evaluate on a match: latched $&got"
meas tran r1c11 find v(match0) at=253.000n
let got = r1c11 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in evaluate on a miss: latched $&got"
echo "errors_150mv = $&errors_150mv"
.endc
.end
