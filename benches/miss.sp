* Buscam miss delay: single-bit miss at columns 0 and 15, eval from the clk pin (typed out by scripts/gen_macro_benches.py; edit the script, not this file)

.include $ROOT/spice/tcam_word.sp

.csparam vhalf={vdd/2}

* supply through 1 Ohm
Vsupply vdd_src 0 {vdd}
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
Vwen wen_src 0 pwl(0.000n {0})
Rwen wen_src wen 2k
Vkey_q0 key_q0_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 30.000n {vdd} 30.150n {0} 40.000n {0}
+ 40.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n {0} 60.150n {vdd})
Rkey_q0 key_q0_src key_q0 2k
Vkey_q1 key_q1_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n {0}
+ 60.150n {vdd})
Rkey_q1 key_q1_src key_q1 2k
Vkey_q2 key_q2_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q2 key_q2_src key_q2 2k
Vkey_q3 key_q3_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q3 key_q3_src key_q3 2k
Vkey_q4 key_q4_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q4 key_q4_src key_q4 2k
Vkey_q5 key_q5_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q5 key_q5_src key_q5 2k
Vkey_q6 key_q6_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n {0}
+ 60.150n {vdd})
Rkey_q6 key_q6_src key_q6 2k
Vkey_q7 key_q7_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n {0}
+ 60.150n {vdd})
Rkey_q7 key_q7_src key_q7 2k
Vkey_q8 key_q8_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n {0}
+ 60.150n {vdd})
Rkey_q8 key_q8_src key_q8 2k
Vkey_q9 key_q9_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q9 key_q9_src key_q9 2k
Vkey_q10 key_q10_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n
+ {0} 60.150n {vdd})
Rkey_q10 key_q10_src key_q10 2k
Vkey_q11 key_q11_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q11 key_q11_src key_q11 2k
Vkey_q12 key_q12_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q12 key_q12_src key_q12 2k
Vkey_q13 key_q13_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n
+ {0} 60.150n {vdd})
Rkey_q13 key_q13_src key_q13 2k
Vkey_q14 key_q14_src 0 pwl(0.000n {0} 50.000n {0} 50.150n {vdd} 60.000n {vdd} 60.150n {0})
Rkey_q14 key_q14_src key_q14 2k
Vkey_q15 key_q15_src 0 pwl(0.000n {0} 20.000n {0} 20.150n {vdd} 50.000n {vdd} 50.150n {0} 60.000n
+ {0} 60.150n {vdd} 80.000n {vdd} 80.150n {0})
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

* eval from the clk pin through clk_buf and the flow's netlist cells
Vclk clk_src 0 pulse(0 {vdd} 9.9000n 0.2n 0.2n 4.8000n 10.0000n)
Rclk clk_src clk_pin 50
Xclk_buf clk_pin 0 vdd clk_buf_out vdd 0 clk_buf
Croute_clk_buf_out clk_buf_out 0 28f
Rroute_clk clk_buf_out clk 250
Croute_clk clk 0 28f
Vrst_n rst_n 0 pwl(0 0 3.000n 0 3.200n {vdd})
Vgo_n go_n_src 0 pwl(0.000n {vdd} 21.000n {vdd} 21.150n {0} 91.000n {0} 91.150n {vdd})
Rgo_n go_n_src go_n 2k
Xeval_fall clk eval_next rst_n 0 0 vdd vdd eval_fall sky130_fd_sc_hd__dfrtn_1
Xeval_rise clk eval_fall rst_n 0 0 vdd vdd eval_rise sky130_fd_sc_hd__dfrtp_1
Xeval_next eval_rise go_n 0 0 vdd vdd eval_next sky130_fd_sc_hd__xnor2_1
Xeval_xor eval_rise eval_fall 0 0 vdd vdd eval_xor sky130_fd_sc_hd__xor2_2
Xeval_buf eval_xor 0 0 vdd vdd eval_port sky130_fd_sc_hd__buf_8
Cw_clk clk 0 44f
Cw_eval_fall eval_fall 0 1.8f
Cw_eval_rise eval_rise 0 1.5f
Cw_eval_next eval_next 0 1.1f
Cw_eval_xor eval_xor 0 3.7f
Cw_eval_port eval_port 0 2.5f
Croute_eval_port eval_port 0 28f
Rroute_eval eval_port eval 250
Croute_eval eval 0 28f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save az clk_pin eval eval_port kick lat match pre_n sl_en vdd xword.x0.d0 xword.x0.d1
tran 10p 97.0n 0 25p
let forced_errors = 0
let forced_errors_0 = 0
meas tran forced_errors_0 find v(xword.x0.d0) at=20.000n
let forced_errors = forced_errors + (forced_errors_0 lt vhalf)
let forced_errors_1 = 2 * vhalf
meas tran forced_errors_1 find v(xword.x0.d1) at=20.000n
let forced_errors = forced_errors + (forced_errors_1 gt vhalf)
echo "forced_errors = $&forced_errors"
if forced_errors = 0
let vdd = v(vdd)
let eval = v(eval)
let match = v(match)
let az = v(az)
let kick = v(kick)
let pre_n = v(pre_n)
let sl_en = v(sl_en)
let lat = v(lat)
wrdata miss.txt vdd eval match az kick pre_n sl_en lat
let held_errors = 0
meas tran held0 find v(match) at=34.000n
let held_errors = held_errors + (held0 lt vhalf)
meas tran held1 find v(match) at=54.000n
let held_errors = held_errors + (held1 lt vhalf)
meas tran held2 find v(match) at=84.000n
let held_errors = held_errors + (held2 lt vhalf)
echo "held_errors = $&held_errors"
let vlow = 0.4 * vhalf
let vhigh = 1.6 * vhalf
let clk_to_eval = 0
let clk_to_miss = 0
let eval_slew = 0
meas tran eval0 trig v(clk_pin) val=vhalf fall=1 td=34.000n targ v(eval) val=vhalf rise=1 td=34.000n
meas tran miss0 trig v(clk_pin) val=vhalf fall=1 td=34.000n targ v(match) val=vhalf fall=1 td=34.000n
meas tran slew0 trig v(eval_port) val=$&vlow rise=1 td=34.000n targ v(eval_port) val=$&vhigh rise=1 td=34.000n
if eval0 * 1e9 gt clk_to_eval
  let clk_to_eval = eval0 * 1e9
end
if miss0 * 1e9 gt clk_to_miss
  let clk_to_miss = miss0 * 1e9
end
if slew0 * 1e12 gt eval_slew
  let eval_slew = slew0 * 1e12
end
meas tran eval1 trig v(clk_pin) val=vhalf fall=1 td=84.000n targ v(eval) val=vhalf rise=1 td=84.000n
meas tran miss1 trig v(clk_pin) val=vhalf fall=1 td=84.000n targ v(match) val=vhalf fall=1 td=84.000n
meas tran slew1 trig v(eval_port) val=$&vlow rise=1 td=84.000n targ v(eval_port) val=$&vhigh rise=1 td=84.000n
if eval1 * 1e9 gt clk_to_eval
  let clk_to_eval = eval1 * 1e9
end
if miss1 * 1e9 gt clk_to_miss
  let clk_to_miss = miss1 * 1e9
end
if slew1 * 1e12 gt eval_slew
  let eval_slew = slew1 * 1e12
end
echo "clk_to_eval_ns = $&clk_to_eval"
echo "clk_to_miss_ns = $&clk_to_miss"
echo "eval_slew_ps = $&eval_slew"
end
.endc
.end
