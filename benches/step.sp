* Buscam supply steps in precharge, around the AZ-open edge, in evaluate and before the latch closes (typed out by scripts/gen_macro_benches.py; edit the script, not this file)

.include $ROOT/spice/tcam_word.sp

.csparam vhalf={vdd/2}

* supply through 1 Ohm
.param astep=0.1
.param az_up_ns=0.45 az_down_ns=0.45 latch_up_ns=0.45 latch_down_ns=0.45
* supply steps of astep with 0.5 ns edges
.param steps_150mv=1
.csparam run_150mv={steps_150mv}
Vsupply vdd_src 0 pwl(0 {vdd} {(20.0+4.5+az_up_ns)*1e-9} {vdd} {(20.0+4.5+az_up_ns+0.5)*1e-9}
+ {vdd+astep} {(30.0+4.5+az_down_ns)*1e-9} {vdd+astep} {(30.0+4.5+az_down_ns+0.5)*1e-9} {vdd}
+ {(40.0+8.8+latch_up_ns)*1e-9} {vdd} {(40.0+8.8+latch_up_ns+0.5)*1e-9} {vdd+astep}
+ {(50.0+8.8+latch_down_ns)*1e-9} {vdd+astep} {(50.0+8.8+latch_down_ns+0.5)*1e-9} {vdd}
+ {(60.0+4.5+az_up_ns)*1e-9} {vdd} {(60.0+4.5+az_up_ns+0.5)*1e-9} {vdd+astep}
+ {(70.0+4.5+az_down_ns)*1e-9} {vdd+astep} {(70.0+4.5+az_down_ns+0.5)*1e-9} {vdd}
+ {(80.0+8.8+latch_up_ns)*1e-9} {vdd} {(80.0+8.8+latch_up_ns+0.5)*1e-9} {vdd+astep}
+ {(90.0+8.8+latch_down_ns)*1e-9} {vdd+astep} {(90.0+8.8+latch_down_ns+0.5)*1e-9} {vdd}
+ {(100.0+2.0)*1e-9} {vdd} {(100.0+2.0+0.5)*1e-9} {vdd+astep} {(110.0+2.0)*1e-9} {vdd+astep}
+ {(110.0+2.0+0.5)*1e-9} {vdd} {(120.0+2.0)*1e-9} {vdd} {(120.0+2.0+0.5)*1e-9} {vdd+astep}
+ {(130.0+2.0)*1e-9} {vdd+astep} {(130.0+2.0+0.5)*1e-9} {vdd} {(140.0+5.0)*1e-9} {vdd}
+ {(140.0+5.0+0.5)*1e-9} {vdd+astep} {(150.0+5.0)*1e-9} {vdd+astep} {(150.0+5.0+0.5)*1e-9} {vdd}
+ {(160.0+5.0)*1e-9} {vdd} {(160.0+5.0+0.5)*1e-9} {vdd+astep} {(170.0+5.0)*1e-9} {vdd+astep}
+ {(170.0+5.0+0.5)*1e-9} {vdd} {(180.0+6.5)*1e-9} {vdd} {(180.0+6.5+0.5)*1e-9} {vdd+astep}
+ {(190.0+6.5)*1e-9} {vdd+astep} {(190.0+6.5+0.5)*1e-9} {vdd} {(200.0+6.5)*1e-9} {vdd}
+ {(200.0+6.5+0.5)*1e-9} {vdd+astep} {(210.0+6.5)*1e-9} {vdd+astep} {(210.0+6.5+0.5)*1e-9} {vdd})
Rsupply vdd_src vdd 1

* header on and outputs released from the start
Vwake1 wake1_src 0 {vdd}
Rwake1 wake1_src wake1 2k
Vwake2 wake2_src 0 {vdd}
Rwake2 wake2_src wake2 2k
Vawake awake_src 0 {vdd}
Rawake awake_src awake 2k
Vwl_req wl_req_src 0 0
Rwl_req wl_req_src wl_req 2k

* sequencer outputs as sources, 2 kOhm and 150 ps edges like its dac bridges
Veval eval_src 0 pwl(0.000n {0} 15.000n {0} 15.150n {vdd} 20.000n {vdd} 20.150n {0} 25.000n {0}
+ 25.150n {vdd} 30.000n {vdd} 30.150n {0} 35.000n {0} 35.150n {vdd} 40.000n {vdd} 40.150n {0}
+ 45.000n {0} 45.150n {vdd} 50.000n {vdd} 50.150n {0} 55.000n {0} 55.150n {vdd} 60.000n {vdd}
+ 60.150n {0} 65.000n {0} 65.150n {vdd} 70.000n {vdd} 70.150n {0} 75.000n {0} 75.150n {vdd} 80.000n
+ {vdd} 80.150n {0} 85.000n {0} 85.150n {vdd} 90.000n {vdd} 90.150n {0} 95.000n {0} 95.150n {vdd}
+ 100.000n {vdd} 100.150n {0} 105.000n {0} 105.150n {vdd} 110.000n {vdd} 110.150n {0} 115.000n {0}
+ 115.150n {vdd} 120.000n {vdd} 120.150n {0} 125.000n {0} 125.150n {vdd} 130.000n {vdd} 130.150n {0}
+ 135.000n {0} 135.150n {vdd} 140.000n {vdd} 140.150n {0} 145.000n {0} 145.150n {vdd} 150.000n {vdd}
+ 150.150n {0} 155.000n {0} 155.150n {vdd} 160.000n {vdd} 160.150n {0} 165.000n {0} 165.150n {vdd}
+ 170.000n {vdd} 170.150n {0} 175.000n {0} 175.150n {vdd} 180.000n {vdd} 180.150n {0} 185.000n {0}
+ 185.150n {vdd} 190.000n {vdd} 190.150n {0} 195.000n {0} 195.150n {vdd} 200.000n {vdd} 200.150n {0}
+ 205.000n {0} 205.150n {vdd} 210.000n {vdd} 210.150n {0} 215.000n {0} 215.150n {vdd} 220.000n {vdd}
+ 220.150n {0})
Reval eval_src eval 2k
Vwen wen_src 0 pwl(0.000n {0})
Rwen wen_src wen 2k
Vkey_q0 key_q0_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd} 60.000n {vdd} 60.150n {0} 100.000n {0}
+ 100.150n {vdd} 120.000n {vdd} 120.150n {0} 140.000n {0} 140.150n {vdd} 160.000n {vdd} 160.150n {0}
+ 180.000n {0} 180.150n {vdd} 200.000n {vdd} 200.150n {0})
Rkey_q0 key_q0_src key_q0 2k
Vkey_q1 key_q1_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q1 key_q1_src key_q1 2k
Vkey_q2 key_q2_src 0 pwl(0.000n {0})
Rkey_q2 key_q2_src key_q2 2k
Vkey_q3 key_q3_src 0 pwl(0.000n {0})
Rkey_q3 key_q3_src key_q3 2k
Vkey_q4 key_q4_src 0 pwl(0.000n {0})
Rkey_q4 key_q4_src key_q4 2k
Vkey_q5 key_q5_src 0 pwl(0.000n {0})
Rkey_q5 key_q5_src key_q5 2k
Vkey_q6 key_q6_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q6 key_q6_src key_q6 2k
Vkey_q7 key_q7_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q7 key_q7_src key_q7 2k
Vkey_q8 key_q8_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q8 key_q8_src key_q8 2k
Vkey_q9 key_q9_src 0 pwl(0.000n {0})
Rkey_q9 key_q9_src key_q9 2k
Vkey_q10 key_q10_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q10 key_q10_src key_q10 2k
Vkey_q11 key_q11_src 0 pwl(0.000n {0})
Rkey_q11 key_q11_src key_q11 2k
Vkey_q12 key_q12_src 0 pwl(0.000n {0})
Rkey_q12 key_q12_src key_q12 2k
Vkey_q13 key_q13_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q13 key_q13_src key_q13 2k
Vkey_q14 key_q14_src 0 pwl(0.000n {0})
Rkey_q14 key_q14_src key_q14 2k
Vkey_q15 key_q15_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkey_q15 key_q15_src key_q15 2k
Vkcare_q0 kcare_q0_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q0 kcare_q0_src kcare_q0 2k
Vkcare_q1 kcare_q1_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q1 kcare_q1_src kcare_q1 2k
Vkcare_q2 kcare_q2_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q2 kcare_q2_src kcare_q2 2k
Vkcare_q3 kcare_q3_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q3 kcare_q3_src kcare_q3 2k
Vkcare_q4 kcare_q4_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q4 kcare_q4_src kcare_q4 2k
Vkcare_q5 kcare_q5_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q5 kcare_q5_src kcare_q5 2k
Vkcare_q6 kcare_q6_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q6 kcare_q6_src kcare_q6 2k
Vkcare_q7 kcare_q7_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q7 kcare_q7_src kcare_q7 2k
Vkcare_q8 kcare_q8_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q8 kcare_q8_src kcare_q8 2k
Vkcare_q9 kcare_q9_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q9 kcare_q9_src kcare_q9 2k
Vkcare_q10 kcare_q10_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q10 kcare_q10_src kcare_q10 2k
Vkcare_q11 kcare_q11_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q11 kcare_q11_src kcare_q11 2k
Vkcare_q12 kcare_q12_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q12 kcare_q12_src kcare_q12 2k
Vkcare_q13 kcare_q13_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q13 kcare_q13_src kcare_q13 2k
Vkcare_q14 kcare_q14_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q14 kcare_q14_src kcare_q14 2k
Vkcare_q15 kcare_q15_src 0 pwl(0.000n {0} 10.000n {0} 10.150n {vdd})
Rkcare_q15 kcare_q15_src kcare_q15 2k

* periphery
Xheader wake1 wake2 vdd vddp 0 header
Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen
Xsl0 key_q0 kcare_q0 sl_en sl0 slb0 vddp 0 sl_driver
Xsl1 key_q1 kcare_q1 sl_en sl1 slb1 vddp 0 sl_driver
Xsl2 key_q2 kcare_q2 sl_en sl2 slb2 vddp 0 sl_driver
Xsl3 key_q3 kcare_q3 sl_en sl3 slb3 vddp 0 sl_driver
Xsl4 key_q4 kcare_q4 sl_en sl4 slb4 vddp 0 sl_driver
Xsl5 key_q5 kcare_q5 sl_en sl5 slb5 vddp 0 sl_driver
Xsl6 key_q6 kcare_q6 sl_en sl6 slb6 vddp 0 sl_driver
Xsl7 key_q7 kcare_q7 sl_en sl7 slb7 vddp 0 sl_driver
Xsl8 key_q8 kcare_q8 sl_en sl8 slb8 vddp 0 sl_driver
Xsl9 key_q9 kcare_q9 sl_en sl9 slb9 vddp 0 sl_driver
Xsl10 key_q10 kcare_q10 sl_en sl10 slb10 vddp 0 sl_driver
Xsl11 key_q11 kcare_q11 sl_en sl11 slb11 vddp 0 sl_driver
Xsl12 key_q12 kcare_q12 sl_en sl12 slb12 vddp 0 sl_driver
Xsl13 key_q13 kcare_q13 sl_en sl13 slb13 vddp 0 sl_driver
Xsl14 key_q14 kcare_q14 sl_en sl14 slb14 vddp 0 sl_driver
Xsl15 key_q15 kcare_q15 sl_en sl15 slb15 vddp 0 sl_driver
Xwl wl_req wl_en wl vdd 0 wl_driver

* the tested word; its word line stays low, so its bitlines are tied to vddp
Xword wl ml sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2
+ slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vdd 0 tcam_word
* the drawn block, the tested word on slice 1
Xdrawn ml0 ml ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match match2 match3 vddp vdd 0
+ ml_slice4
Cword_ml0 ml0 0 34f
Cmatch0 match0 0 10f
Cmatch match 0 10f
Cword_ml2 ml2 0 34f
Cmatch2 match2 0 10f
Cword_ml3 ml3 0 34f
Cmatch3 match3 0 10f

* the other seven words on every search line
Cload_sl0 sl0 0 15f
Cload_slb0 slb0 0 15f
Cload_sl1 sl1 0 15f
Cload_slb1 slb1 0 15f
Cload_sl2 sl2 0 15f
Cload_slb2 slb2 0 15f
Cload_sl3 sl3 0 15f
Cload_slb3 slb3 0 15f
Cload_sl4 sl4 0 15f
Cload_slb4 slb4 0 15f
Cload_sl5 sl5 0 15f
Cload_slb5 slb5 0 15f
Cload_sl6 sl6 0 15f
Cload_slb6 slb6 0 15f
Cload_sl7 sl7 0 15f
Cload_slb7 slb7 0 15f
Cload_sl8 sl8 0 15f
Cload_slb8 slb8 0 15f
Cload_sl9 sl9 0 15f
Cload_slb9 slb9 0 15f
Cload_sl10 sl10 0 15f
Cload_slb10 slb10 0 15f
Cload_sl11 sl11 0 15f
Cload_slb11 slb11 0 15f
Cload_sl12 sl12 0 15f
Cload_slb12 slb12 0 15f
Cload_sl13 sl13 0 15f
Cload_slb13 slb13 0 15f
Cload_sl14 sl14 0 15f
Cload_slb14 slb14 0 15f
Cload_sl15 sl15 0 15f
Cload_slb15 slb15 0 15f
* the four schematic slices and seven other word-line drivers, and the wire, on every phase line
Cload_az az 0 23.4f
Cload_az_n az_n 0 23.4f
Cload_kick kick 0 28.0f
Cload_pre_n pre_n 0 46.3f
Cload_lat lat 0 26.3f
Cload_lat_n lat_n 0 26.3f
Cload_wl_en wl_en 0 41.0f
Cw_sl_en sl_en 0 20f

* contents forced at the start; the search benches write them for real
.ic v(xword.x0.d0)={vdd} v(xword.x0.d0b)=0 v(xword.x0.d1)=0 v(xword.x0.d1b)={vdd}
+ v(xword.x1.d0)={vdd} v(xword.x1.d0b)=0 v(xword.x1.d1)=0 v(xword.x1.d1b)={vdd} v(xword.x2.d0)=0
+ v(xword.x2.d0b)={vdd} v(xword.x2.d1)={vdd} v(xword.x2.d1b)=0 v(xword.x3.d0)=0
+ v(xword.x3.d0b)={vdd} v(xword.x3.d1)={vdd} v(xword.x3.d1b)=0 v(xword.x4.d0)=0
+ v(xword.x4.d0b)={vdd} v(xword.x4.d1)={vdd} v(xword.x4.d1b)=0 v(xword.x5.d0)=0
+ v(xword.x5.d0b)={vdd} v(xword.x5.d1)={vdd} v(xword.x5.d1b)=0 v(xword.x6.d0)={vdd}
+ v(xword.x6.d0b)=0 v(xword.x6.d1)=0 v(xword.x6.d1b)={vdd} v(xword.x7.d0)={vdd} v(xword.x7.d0b)=0
+ v(xword.x7.d1)=0 v(xword.x7.d1b)={vdd} v(xword.x8.d0)={vdd} v(xword.x8.d0b)=0 v(xword.x8.d1)=0
+ v(xword.x8.d1b)={vdd} v(xword.x9.d0)=0 v(xword.x9.d0b)={vdd} v(xword.x9.d1)={vdd}
+ v(xword.x9.d1b)=0 v(xword.x10.d0)={vdd} v(xword.x10.d0b)=0 v(xword.x10.d1)=0
+ v(xword.x10.d1b)={vdd} v(xword.x11.d0)=0 v(xword.x11.d0b)={vdd} v(xword.x11.d1)={vdd}
+ v(xword.x11.d1b)=0 v(xword.x12.d0)=0 v(xword.x12.d0b)={vdd} v(xword.x12.d1)={vdd}
+ v(xword.x12.d1b)=0 v(xword.x13.d0)={vdd} v(xword.x13.d0b)=0 v(xword.x13.d1)=0
+ v(xword.x13.d1b)={vdd} v(xword.x14.d0)=0 v(xword.x14.d0b)={vdd} v(xword.x14.d1)={vdd}
+ v(xword.x14.d1b)=0 v(xword.x15.d0)={vdd} v(xword.x15.d0b)=0 v(xword.x15.d1)=0
+ v(xword.x15.d1b)={vdd}

.control
set num_threads=1
save match lat az vdd ml xdrawn.x1.sense xword.x0.d0 xword.x0.d1
* edges of the warm-up search at the nominal supply
tran 20p 21.5n 0 50p
meas tran az_fall when v(az)=vhalf fall=1 from=15.0n to=16.5n
meas tran lat_fall when v(lat)=vhalf fall=1 from=20.0n to=21.5n
let az_open_ps = (az_fall - 1.500e-08) * 1e12
let latch_close_ps = (lat_fall - 2.000e-08) * 1e12
echo "az_open_ps = $&az_open_ps"
echo "latch_close_ps = $&latch_close_ps"
let az_ns = az_open_ps / 1000
let latch_ns = latch_close_ps / 1000
set az_up = "$&az_ns"
set az_down = "$&az_ns"
set latch_up = "$&latch_ns"
set latch_down = "$&latch_ns"
* the first step up and down at each measured landing, on the supply they move
alterparam astep=0.1
alterparam az_up_ns=$az_up
alterparam az_down_ns=$az_down
alterparam latch_up_ns=$latch_up
alterparam latch_down_ns=$latch_down
reset
tran 20p 61.5n 0 50p
meas tran s0azup when v(az)=vhalf fall=1 from=25.0n to=26.5n
let az_ns = (s0azup - 2.5000e-08) * 1e9
set az_up = "$&az_ns"
meas tran s0azdown when v(az)=vhalf fall=1 from=35.0n to=36.5n
let az_ns = (s0azdown - 3.5000e-08) * 1e9
set az_down = "$&az_ns"
meas tran s0latchup when v(lat)=vhalf fall=1 from=50.0n to=51.5n
let latch_ns = (s0latchup - 5.0000e-08) * 1e9
set latch_up = "$&latch_ns"
meas tran s0latchdown when v(lat)=vhalf fall=1 from=60.0n to=61.5n
let latch_ns = (s0latchdown - 6.0000e-08) * 1e9
set latch_down = "$&latch_ns"
alterparam az_up_ns=$az_up
alterparam az_down_ns=$az_down
alterparam latch_up_ns=$latch_up
alterparam latch_down_ns=$latch_down
reset
tran 20p 224.0n 0 50p
let forced_errors = 0
let forced_errors_0 = 0
meas tran forced_errors_0 find v(xword.x0.d0) at=20.000n
let forced_errors = forced_errors + (forced_errors_0 lt vhalf)
let forced_errors_1 = 2 * vhalf
meas tran forced_errors_1 find v(xword.x0.d1) at=20.000n
let forced_errors = forced_errors + (forced_errors_1 gt vhalf)
echo "forced_errors = $&forced_errors"
let errors = 0
meas tran r0c0 find v(match) at=33.000n
let got = r0c0 gt vhalf
let errors = errors + abs(got - 1)
meas tran er0c0 when v(az)=vhalf fall=1 from=25.0n to=26.5n
let leadr0c0 = (er0c0 - 2.5000e-08 - $az_up * 1e-9) * 1e12
echo "step +100 mV in az_open_end on a match: latched $&got, ends $&leadr0c0 ps before AZ opens"
meas tran r0c1 find v(match) at=43.000n
let got = r0c1 gt vhalf
let errors = errors + abs(got - 1)
meas tran er0c1 when v(az)=vhalf fall=1 from=35.0n to=36.5n
let leadr0c1 = (er0c1 - 3.5000e-08 - $az_down * 1e-9) * 1e12
echo "step -100 mV in az_open_end on a match: latched $&got, ends $&leadr0c1 ps before AZ opens"
meas tran r0c2 find v(match) at=53.000n
let got = r0c2 gt vhalf
let errors = errors + abs(got - 1)
meas tran er0c2 when v(lat)=vhalf fall=1 from=50.0n to=51.5n
let leadr0c2 = (er0c2 - 5.0000e-08 - $latch_up * 1e-9 + 7.0e-10) * 1e12
echo "step +100 mV in latch_close_end on a match: latched $&got, ends $&leadr0c2 ps before the latch closes"
meas tran r0c3 find v(match) at=63.000n
let got = r0c3 gt vhalf
let errors = errors + abs(got - 1)
meas tran er0c3 when v(lat)=vhalf fall=1 from=60.0n to=61.5n
let leadr0c3 = (er0c3 - 6.0000e-08 - $latch_down * 1e-9 + 7.0e-10) * 1e12
echo "step -100 mV in latch_close_end on a match: latched $&got, ends $&leadr0c3 ps before the latch closes"
meas tran r0c4 find v(match) at=73.000n
let got = r0c4 gt vhalf
let errors = errors + abs(got - 0)
meas tran er0c4 when v(az)=vhalf fall=1 from=65.0n to=66.5n
let leadr0c4 = (er0c4 - 6.5000e-08 - $az_up * 1e-9) * 1e12
echo "step +100 mV in az_open_end on a miss: latched $&got, ends $&leadr0c4 ps before AZ opens"
meas tran r0c5 find v(match) at=83.000n
let got = r0c5 gt vhalf
let errors = errors + abs(got - 0)
meas tran er0c5 when v(az)=vhalf fall=1 from=75.0n to=76.5n
let leadr0c5 = (er0c5 - 7.5000e-08 - $az_down * 1e-9) * 1e12
echo "step -100 mV in az_open_end on a miss: latched $&got, ends $&leadr0c5 ps before AZ opens"
meas tran r0c6 find v(match) at=93.000n
let got = r0c6 gt vhalf
let errors = errors + abs(got - 0)
meas tran er0c6 when v(lat)=vhalf fall=1 from=90.0n to=91.5n
let leadr0c6 = (er0c6 - 9.0000e-08 - $latch_up * 1e-9 + 7.0e-10) * 1e12
echo "step +100 mV in latch_close_end on a miss: latched $&got, ends $&leadr0c6 ps before the latch closes"
meas tran r0c7 find v(match) at=103.000n
let got = r0c7 gt vhalf
let errors = errors + abs(got - 0)
meas tran er0c7 when v(lat)=vhalf fall=1 from=100.0n to=101.5n
let leadr0c7 = (er0c7 - 1.0000e-07 - $latch_down * 1e-9 + 7.0e-10) * 1e12
echo "step -100 mV in latch_close_end on a miss: latched $&got, ends $&leadr0c7 ps before the latch closes"
meas tran r0c8 find v(match) at=113.000n
let got = r0c8 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in precharge on a match: latched $&got"
meas tran r0c9 find v(match) at=123.000n
let got = r0c9 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in precharge on a match: latched $&got"
meas tran r0c10 find v(match) at=133.000n
let got = r0c10 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in precharge on a miss: latched $&got"
meas tran r0c11 find v(match) at=143.000n
let got = r0c11 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in precharge on a miss: latched $&got"
meas tran r0c12 find v(match) at=153.000n
let got = r0c12 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in az_open on a match: latched $&got"
meas tran r0c13 find v(match) at=163.000n
let got = r0c13 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in az_open on a match: latched $&got"
meas tran r0c14 find v(match) at=173.000n
let got = r0c14 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in az_open on a miss: latched $&got"
meas tran r0c15 find v(match) at=183.000n
let got = r0c15 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in az_open on a miss: latched $&got"
meas tran r0c16 find v(match) at=193.000n
let got = r0c16 gt vhalf
let errors = errors + abs(got - 1)
echo "step +100 mV in evaluate on a match: latched $&got"
meas tran r0c17 find v(match) at=203.000n
let got = r0c17 gt vhalf
let errors = errors + abs(got - 1)
echo "step -100 mV in evaluate on a match: latched $&got"
meas tran r0c18 find v(match) at=213.000n
let got = r0c18 gt vhalf
let errors = errors + abs(got - 0)
echo "step +100 mV in evaluate on a miss: latched $&got"
meas tran r0c19 find v(match) at=223.000n
let got = r0c19 gt vhalf
let errors = errors + abs(got - 0)
echo "step -100 mV in evaluate on a miss: latched $&got"
if forced_errors = 0
  echo "errors = $&errors"
end
* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
let sense = v(xdrawn.x1.sense)
wrdata step_wave.txt vdd ml sense lat match
if run_150mv gt 0
* the first step up and down at each measured landing, on the supply they move
alterparam astep=0.15
alterparam az_up_ns=$az_up
alterparam az_down_ns=$az_down
alterparam latch_up_ns=$latch_up
alterparam latch_down_ns=$latch_down
reset
tran 20p 61.5n 0 50p
meas tran s1azup when v(az)=vhalf fall=1 from=25.0n to=26.5n
let az_ns = (s1azup - 2.5000e-08) * 1e9
set az_up = "$&az_ns"
meas tran s1azdown when v(az)=vhalf fall=1 from=35.0n to=36.5n
let az_ns = (s1azdown - 3.5000e-08) * 1e9
set az_down = "$&az_ns"
meas tran s1latchup when v(lat)=vhalf fall=1 from=50.0n to=51.5n
let latch_ns = (s1latchup - 5.0000e-08) * 1e9
set latch_up = "$&latch_ns"
meas tran s1latchdown when v(lat)=vhalf fall=1 from=60.0n to=61.5n
let latch_ns = (s1latchdown - 6.0000e-08) * 1e9
set latch_down = "$&latch_ns"
alterparam az_up_ns=$az_up
alterparam az_down_ns=$az_down
alterparam latch_up_ns=$latch_up
alterparam latch_down_ns=$latch_down
reset
tran 20p 224.0n 0 50p
let forced_errors_150mv = 0
let forced_errors_150mv_0 = 0
meas tran forced_errors_150mv_0 find v(xword.x0.d0) at=20.000n
let forced_errors_150mv = forced_errors_150mv + (forced_errors_150mv_0 lt vhalf)
let forced_errors_150mv_1 = 2 * vhalf
meas tran forced_errors_150mv_1 find v(xword.x0.d1) at=20.000n
let forced_errors_150mv = forced_errors_150mv + (forced_errors_150mv_1 gt vhalf)
echo "forced_errors_150mv = $&forced_errors_150mv"
let errors_150mv = 0
meas tran r1c0 find v(match) at=33.000n
let got = r1c0 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
meas tran er1c0 when v(az)=vhalf fall=1 from=25.0n to=26.5n
let leadr1c0 = (er1c0 - 2.5000e-08 - $az_up * 1e-9) * 1e12
echo "step +150 mV in az_open_end on a match: latched $&got, ends $&leadr1c0 ps before AZ opens"
meas tran r1c1 find v(match) at=43.000n
let got = r1c1 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
meas tran er1c1 when v(az)=vhalf fall=1 from=35.0n to=36.5n
let leadr1c1 = (er1c1 - 3.5000e-08 - $az_down * 1e-9) * 1e12
echo "step -150 mV in az_open_end on a match: latched $&got, ends $&leadr1c1 ps before AZ opens"
meas tran r1c2 find v(match) at=53.000n
let got = r1c2 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
meas tran er1c2 when v(lat)=vhalf fall=1 from=50.0n to=51.5n
let leadr1c2 = (er1c2 - 5.0000e-08 - $latch_up * 1e-9 + 7.0e-10) * 1e12
echo "step +150 mV in latch_close_end on a match: latched $&got, ends $&leadr1c2 ps before the latch closes"
meas tran r1c3 find v(match) at=63.000n
let got = r1c3 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
meas tran er1c3 when v(lat)=vhalf fall=1 from=60.0n to=61.5n
let leadr1c3 = (er1c3 - 6.0000e-08 - $latch_down * 1e-9 + 7.0e-10) * 1e12
echo "step -150 mV in latch_close_end on a match: latched $&got, ends $&leadr1c3 ps before the latch closes"
meas tran r1c4 find v(match) at=73.000n
let got = r1c4 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
meas tran er1c4 when v(az)=vhalf fall=1 from=65.0n to=66.5n
let leadr1c4 = (er1c4 - 6.5000e-08 - $az_up * 1e-9) * 1e12
echo "step +150 mV in az_open_end on a miss: latched $&got, ends $&leadr1c4 ps before AZ opens"
meas tran r1c5 find v(match) at=83.000n
let got = r1c5 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
meas tran er1c5 when v(az)=vhalf fall=1 from=75.0n to=76.5n
let leadr1c5 = (er1c5 - 7.5000e-08 - $az_down * 1e-9) * 1e12
echo "step -150 mV in az_open_end on a miss: latched $&got, ends $&leadr1c5 ps before AZ opens"
meas tran r1c6 find v(match) at=93.000n
let got = r1c6 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
meas tran er1c6 when v(lat)=vhalf fall=1 from=90.0n to=91.5n
let leadr1c6 = (er1c6 - 9.0000e-08 - $latch_up * 1e-9 + 7.0e-10) * 1e12
echo "step +150 mV in latch_close_end on a miss: latched $&got, ends $&leadr1c6 ps before the latch closes"
meas tran r1c7 find v(match) at=103.000n
let got = r1c7 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
meas tran er1c7 when v(lat)=vhalf fall=1 from=100.0n to=101.5n
let leadr1c7 = (er1c7 - 1.0000e-07 - $latch_down * 1e-9 + 7.0e-10) * 1e12
echo "step -150 mV in latch_close_end on a miss: latched $&got, ends $&leadr1c7 ps before the latch closes"
meas tran r1c8 find v(match) at=113.000n
let got = r1c8 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in precharge on a match: latched $&got"
meas tran r1c9 find v(match) at=123.000n
let got = r1c9 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in precharge on a match: latched $&got"
meas tran r1c10 find v(match) at=133.000n
let got = r1c10 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in precharge on a miss: latched $&got"
meas tran r1c11 find v(match) at=143.000n
let got = r1c11 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in precharge on a miss: latched $&got"
meas tran r1c12 find v(match) at=153.000n
let got = r1c12 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in az_open on a match: latched $&got"
meas tran r1c13 find v(match) at=163.000n
let got = r1c13 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in az_open on a match: latched $&got"
meas tran r1c14 find v(match) at=173.000n
let got = r1c14 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in az_open on a miss: latched $&got"
meas tran r1c15 find v(match) at=183.000n
let got = r1c15 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in az_open on a miss: latched $&got"
meas tran r1c16 find v(match) at=193.000n
let got = r1c16 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step +150 mV in evaluate on a match: latched $&got"
meas tran r1c17 find v(match) at=203.000n
let got = r1c17 gt vhalf
let errors_150mv = errors_150mv + abs(got - 1)
echo "step -150 mV in evaluate on a match: latched $&got"
meas tran r1c18 find v(match) at=213.000n
let got = r1c18 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step +150 mV in evaluate on a miss: latched $&got"
meas tran r1c19 find v(match) at=223.000n
let got = r1c19 gt vhalf
let errors_150mv = errors_150mv + abs(got - 0)
echo "step -150 mV in evaluate on a miss: latched $&got"
if forced_errors_150mv = 0
  echo "errors_150mv = $&errors_150mv"
end
end
.endc
.end
