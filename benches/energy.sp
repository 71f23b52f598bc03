* Buscam search energy, every word missing, 100 MHz (typed out by scripts/gen_macro_benches.py; edit the script, not this file)

.include $ROOT/spice/tcam_word.sp
.include $ROOT/spice/ml_slice.sp
.include $ROOT/spice/buscam_core.sp
.include $ROOT/build/flow/buscam_seq_cells.sp

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* ngspice takes Sparse 1.3 here unless KLU is asked for by name
.options klu

* supply through 1 Ohm
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
* the sequencer's share, its supply ramped up with reset held
Vseq vdd vdd_seq pwl(0 {vdd} 1n 0)

* clock through 50 Ohm, 200 ps edges; inputs change 0.2 ns after each rising edge
Vclk clk_src 0 pulse(0 {vdd} 9.9000n 0.2n 0.2n 4.8000n 10.0000n)
Rclk clk_src clk_pin 50

* input pins through 50 Ohm
Vrst_n rst_n_src 0 pwl(0.000n {0} 3.000n {0} 3.200n {vdd})
Rrst_n rst_n_src rst_n 50
Vsleep sleep_src 0 pwl(0.000n {vdd} 10.200n {vdd} 10.400n {0})
Rsleep sleep_src sleep 50
Vop0 op0_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd} 80.200n {vdd} 80.400n {0})
Rop0 op0_src op0 50
Vop1 op1_src 0 pwl(0.000n {0})
Rop1 op1_src op1 50
Vaddr0 addr0_src 0 pwl(0.000n {0})
Raddr0 addr0_src addr0 50
Vaddr1 addr1_src 0 pwl(0.000n {0})
Raddr1 addr1_src addr1 50
Vaddr2 addr2_src 0 pwl(0.000n {0})
Raddr2 addr2_src addr2 50
Vdata0 data0_src 0 pwl(0.000n {0})
Rdata0 data0_src data0 50
Vdata1 data1_src 0 pwl(0.000n {0})
Rdata1 data1_src data1 50
Vdata2 data2_src 0 pwl(0.000n {0})
Rdata2 data2_src data2 50
Vdata3 data3_src 0 pwl(0.000n {0})
Rdata3 data3_src data3 50
Vdata4 data4_src 0 pwl(0.000n {0})
Rdata4 data4_src data4 50
Vdata5 data5_src 0 pwl(0.000n {0})
Rdata5 data5_src data5 50
Vdata6 data6_src 0 pwl(0.000n {0})
Rdata6 data6_src data6 50
Vdata7 data7_src 0 pwl(0.000n {0})
Rdata7 data7_src data7 50
Vdata8 data8_src 0 pwl(0.000n {0})
Rdata8 data8_src data8 50
Vdata9 data9_src 0 pwl(0.000n {0})
Rdata9 data9_src data9 50
Vdata10 data10_src 0 pwl(0.000n {0})
Rdata10 data10_src data10 50
Vdata11 data11_src 0 pwl(0.000n {0})
Rdata11 data11_src data11 50
Vdata12 data12_src 0 pwl(0.000n {0})
Rdata12 data12_src data12 50
Vdata13 data13_src 0 pwl(0.000n {0})
Rdata13 data13_src data13 50
Vdata14 data14_src 0 pwl(0.000n {0})
Rdata14 data14_src data14 50
Vdata15 data15_src 0 pwl(0.000n {0})
Rdata15 data15_src data15 50
Vcare0 care0_src 0 pwl(0.000n {0})
Rcare0 care0_src care0 50
Vcare1 care1_src 0 pwl(0.000n {0})
Rcare1 care1_src care1 50
Vcare2 care2_src 0 pwl(0.000n {0})
Rcare2 care2_src care2 50
Vcare3 care3_src 0 pwl(0.000n {0})
Rcare3 care3_src care3 50
Vcare4 care4_src 0 pwl(0.000n {0})
Rcare4 care4_src care4 50
Vcare5 care5_src 0 pwl(0.000n {0})
Rcare5 care5_src care5 50
Vcare6 care6_src 0 pwl(0.000n {0})
Rcare6 care6_src care6 50
Vcare7 care7_src 0 pwl(0.000n {0})
Rcare7 care7_src care7 50
Vcare8 care8_src 0 pwl(0.000n {0})
Rcare8 care8_src care8 50
Vcare9 care9_src 0 pwl(0.000n {0})
Rcare9 care9_src care9 50
Vcare10 care10_src 0 pwl(0.000n {0})
Rcare10 care10_src care10 50
Vcare11 care11_src 0 pwl(0.000n {0})
Rcare11 care11_src care11 50
Vcare12 care12_src 0 pwl(0.000n {0})
Rcare12 care12_src care12 50
Vcare13 care13_src 0 pwl(0.000n {0})
Rcare13 care13_src care13 50
Vcare14 care14_src 0 pwl(0.000n {0})
Rcare14 care14_src care14 50
Vcare15 care15_src 0 pwl(0.000n {0})
Rcare15 care15_src care15 50
Vkey0 key0_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey0 key0_src key0 50
Vkey1 key1_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey1 key1_src key1 50
Vkey2 key2_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey2 key2_src key2 50
Vkey3 key3_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey3 key3_src key3 50
Vkey4 key4_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey4 key4_src key4 50
Vkey5 key5_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey5 key5_src key5 50
Vkey6 key6_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey6 key6_src key6 50
Vkey7 key7_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey7 key7_src key7 50
Vkey8 key8_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey8 key8_src key8 50
Vkey9 key9_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey9 key9_src key9 50
Vkey10 key10_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey10 key10_src key10 50
Vkey11 key11_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey11 key11_src key11 50
Vkey12 key12_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey12 key12_src key12 50
Vkey13 key13_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey13 key13_src key13 50
Vkey14 key14_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey14 key14_src key14 50
Vkey15 key15_src 0 pwl(0.000n {0} 40.200n {0} 40.400n {vdd} 50.200n {vdd} 50.400n {0} 60.200n {0}
+ 60.400n {vdd} 70.200n {vdd} 70.400n {0})
Rkey15 key15_src key15 50
Vkcare0 kcare0_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare0 kcare0_src kcare0 50
Vkcare1 kcare1_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare1 kcare1_src kcare1 50
Vkcare2 kcare2_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare2 kcare2_src kcare2 50
Vkcare3 kcare3_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare3 kcare3_src kcare3 50
Vkcare4 kcare4_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare4 kcare4_src kcare4 50
Vkcare5 kcare5_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare5 kcare5_src kcare5 50
Vkcare6 kcare6_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare6 kcare6_src kcare6 50
Vkcare7 kcare7_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare7 kcare7_src kcare7 50
Vkcare8 kcare8_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare8 kcare8_src kcare8 50
Vkcare9 kcare9_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare9 kcare9_src kcare9 50
Vkcare10 kcare10_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare10 kcare10_src kcare10 50
Vkcare11 kcare11_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare11 kcare11_src kcare11 50
Vkcare12 kcare12_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare12 kcare12_src kcare12 50
Vkcare13 kcare13_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare13 kcare13_src kcare13 50
Vkcare14 kcare14_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare14 kcare14_src kcare14 50
Vkcare15 kcare15_src 0 pwl(0.000n {0} 30.200n {0} 30.400n {vdd})
Rkcare15 kcare15_src kcare15 50

* sequencer and macro
Xseq clk rst_n sleep op0 op1 addr0 addr1 addr2 data0 data1 data2 data3 data4 data5 data6 data7 data8
+ data9 data10 data11 data12 data13 data14 data15 care0 care1 care2 care3 care4 care5 care6 care7
+ care8 care9 care10 care11 care12 care13 care14 care15 key0 key1 key2 key3 key4 key5 key6 key7 key8
+ key9 key10 key11 key12 key13 key14 key15 kcare0 kcare1 kcare2 kcare3 kcare4 kcare5 kcare6 kcare7
+ kcare8 kcare9 kcare10 kcare11 kcare12 kcare13 kcare14 kcare15 eval wen key_q0 key_q1 key_q2 key_q3
+ key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 kcare_q0
+ kcare_q1 kcare_q2 kcare_q3 kcare_q4 kcare_q5 kcare_q6 kcare_q7 kcare_q8 kcare_q9 kcare_q10
+ kcare_q11 kcare_q12 kcare_q13 kcare_q14 kcare_q15 data_q0 data_q1 data_q2 data_q3 data_q4 data_q5
+ data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15 care_q0
+ care_q1 care_q2 care_q3 care_q4 care_q5 care_q6 care_q7 care_q8 care_q9 care_q10 care_q11 care_q12
+ care_q13 care_q14 care_q15 wl_req0 wl_req1 wl_req2 wl_req3 wl_req4 wl_req5 wl_req6 wl_req7 wake1
+ wake2 awake ready run vdd_seq 0 buscam_seq_cells
Xcore clk_pin sleep run clk_buf_out eval wen key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7
+ key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 kcare_q0 kcare_q1 kcare_q2 kcare_q3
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

* the sequencer's output pins: the route loads of its SDC, until the top level is drawn
Cpin_eval eval 0 58f
Cpin_wen wen 0 62f
Cpin_key_q0 key_q0 0 10f
Cpin_key_q1 key_q1 0 10f
Cpin_key_q2 key_q2 0 10f
Cpin_key_q3 key_q3 0 10f
Cpin_key_q4 key_q4 0 10f
Cpin_key_q5 key_q5 0 10f
Cpin_key_q6 key_q6 0 10f
Cpin_key_q7 key_q7 0 10f
Cpin_key_q8 key_q8 0 10f
Cpin_key_q9 key_q9 0 10f
Cpin_key_q10 key_q10 0 10f
Cpin_key_q11 key_q11 0 10f
Cpin_key_q12 key_q12 0 10f
Cpin_key_q13 key_q13 0 10f
Cpin_key_q14 key_q14 0 10f
Cpin_key_q15 key_q15 0 10f
Cpin_kcare_q0 kcare_q0 0 10f
Cpin_kcare_q1 kcare_q1 0 10f
Cpin_kcare_q2 kcare_q2 0 10f
Cpin_kcare_q3 kcare_q3 0 10f
Cpin_kcare_q4 kcare_q4 0 10f
Cpin_kcare_q5 kcare_q5 0 10f
Cpin_kcare_q6 kcare_q6 0 10f
Cpin_kcare_q7 kcare_q7 0 10f
Cpin_kcare_q8 kcare_q8 0 10f
Cpin_kcare_q9 kcare_q9 0 10f
Cpin_kcare_q10 kcare_q10 0 10f
Cpin_kcare_q11 kcare_q11 0 10f
Cpin_kcare_q12 kcare_q12 0 10f
Cpin_kcare_q13 kcare_q13 0 10f
Cpin_kcare_q14 kcare_q14 0 10f
Cpin_kcare_q15 kcare_q15 0 10f
Cpin_data_q0 data_q0 0 10f
Cpin_data_q1 data_q1 0 10f
Cpin_data_q2 data_q2 0 10f
Cpin_data_q3 data_q3 0 10f
Cpin_data_q4 data_q4 0 10f
Cpin_data_q5 data_q5 0 10f
Cpin_data_q6 data_q6 0 10f
Cpin_data_q7 data_q7 0 10f
Cpin_data_q8 data_q8 0 10f
Cpin_data_q9 data_q9 0 10f
Cpin_data_q10 data_q10 0 10f
Cpin_data_q11 data_q11 0 10f
Cpin_data_q12 data_q12 0 10f
Cpin_data_q13 data_q13 0 10f
Cpin_data_q14 data_q14 0 10f
Cpin_data_q15 data_q15 0 10f
Cpin_care_q0 care_q0 0 10f
Cpin_care_q1 care_q1 0 10f
Cpin_care_q2 care_q2 0 10f
Cpin_care_q3 care_q3 0 10f
Cpin_care_q4 care_q4 0 10f
Cpin_care_q5 care_q5 0 10f
Cpin_care_q6 care_q6 0 10f
Cpin_care_q7 care_q7 0 10f
Cpin_care_q8 care_q8 0 10f
Cpin_care_q9 care_q9 0 10f
Cpin_care_q10 care_q10 0 10f
Cpin_care_q11 care_q11 0 10f
Cpin_care_q12 care_q12 0 10f
Cpin_care_q13 care_q13 0 10f
Cpin_care_q14 care_q14 0 10f
Cpin_care_q15 care_q15 0 10f
Cpin_wl_req0 wl_req0 0 10f
Cpin_wl_req1 wl_req1 0 10f
Cpin_wl_req2 wl_req2 0 10f
Cpin_wl_req3 wl_req3 0 10f
Cpin_wl_req4 wl_req4 0 10f
Cpin_wl_req5 wl_req5 0 10f
Cpin_wl_req6 wl_req6 0 10f
Cpin_wl_req7 wl_req7 0 10f
Cpin_wake1 wake1 0 10f
Cpin_wake2 wake2 0 10f
Cpin_awake awake 0 30f
Cpin_ready ready 0 10f
Cpin_run run 0 10f
* clk_buf's output to the sequencer's clk pin: eval's route, as a pi section
Croute_clk_buf_out clk_buf_out 0 28f
Rroute_clk clk_buf_out clk 250
Croute_clk clk 0 28f

* contents forced at the start; the search benches write them for real
.ic v(xcore.xword0.x0.d0)={vdd} v(xcore.xword0.x0.d0b)=0 v(xcore.xword0.x0.d1)=0
+ v(xcore.xword0.x0.d1b)={vdd} v(xcore.xword0.x1.d0)={vdd} v(xcore.xword0.x1.d0b)=0
+ v(xcore.xword0.x1.d1)=0 v(xcore.xword0.x1.d1b)={vdd} v(xcore.xword0.x2.d0)=0
+ v(xcore.xword0.x2.d0b)={vdd} v(xcore.xword0.x2.d1)={vdd} v(xcore.xword0.x2.d1b)=0
+ v(xcore.xword0.x3.d0)=0 v(xcore.xword0.x3.d0b)={vdd} v(xcore.xword0.x3.d1)={vdd}
+ v(xcore.xword0.x3.d1b)=0 v(xcore.xword0.x4.d0)=0 v(xcore.xword0.x4.d0b)={vdd}
+ v(xcore.xword0.x4.d1)={vdd} v(xcore.xword0.x4.d1b)=0 v(xcore.xword0.x5.d0)=0
+ v(xcore.xword0.x5.d0b)={vdd} v(xcore.xword0.x5.d1)={vdd} v(xcore.xword0.x5.d1b)=0
+ v(xcore.xword0.x6.d0)={vdd} v(xcore.xword0.x6.d0b)=0 v(xcore.xword0.x6.d1)=0
+ v(xcore.xword0.x6.d1b)={vdd} v(xcore.xword0.x7.d0)={vdd} v(xcore.xword0.x7.d0b)=0
+ v(xcore.xword0.x7.d1)=0 v(xcore.xword0.x7.d1b)={vdd} v(xcore.xword0.x8.d0)={vdd}
+ v(xcore.xword0.x8.d0b)=0 v(xcore.xword0.x8.d1)=0 v(xcore.xword0.x8.d1b)={vdd}
+ v(xcore.xword0.x9.d0)=0 v(xcore.xword0.x9.d0b)={vdd} v(xcore.xword0.x9.d1)={vdd}
+ v(xcore.xword0.x9.d1b)=0 v(xcore.xword0.x10.d0)={vdd} v(xcore.xword0.x10.d0b)=0
+ v(xcore.xword0.x10.d1)=0 v(xcore.xword0.x10.d1b)={vdd} v(xcore.xword0.x11.d0)=0
+ v(xcore.xword0.x11.d0b)={vdd} v(xcore.xword0.x11.d1)={vdd} v(xcore.xword0.x11.d1b)=0
+ v(xcore.xword0.x12.d0)=0 v(xcore.xword0.x12.d0b)={vdd} v(xcore.xword0.x12.d1)={vdd}
+ v(xcore.xword0.x12.d1b)=0 v(xcore.xword0.x13.d0)={vdd} v(xcore.xword0.x13.d0b)=0
+ v(xcore.xword0.x13.d1)=0 v(xcore.xword0.x13.d1b)={vdd} v(xcore.xword0.x14.d0)=0
+ v(xcore.xword0.x14.d0b)={vdd} v(xcore.xword0.x14.d1)={vdd} v(xcore.xword0.x14.d1b)=0
+ v(xcore.xword0.x15.d0)={vdd} v(xcore.xword0.x15.d0b)=0 v(xcore.xword0.x15.d1)=0
+ v(xcore.xword0.x15.d1b)={vdd}
.ic v(xcore.xword1.x0.d0)=0 v(xcore.xword1.x0.d0b)={vdd} v(xcore.xword1.x0.d1)={vdd}
+ v(xcore.xword1.x0.d1b)=0 v(xcore.xword1.x1.d0)=0 v(xcore.xword1.x1.d0b)={vdd}
+ v(xcore.xword1.x1.d1)={vdd} v(xcore.xword1.x1.d1b)=0 v(xcore.xword1.x2.d0)={vdd}
+ v(xcore.xword1.x2.d0b)=0 v(xcore.xword1.x2.d1)=0 v(xcore.xword1.x2.d1b)={vdd}
+ v(xcore.xword1.x3.d0)={vdd} v(xcore.xword1.x3.d0b)=0 v(xcore.xword1.x3.d1)=0
+ v(xcore.xword1.x3.d1b)={vdd} v(xcore.xword1.x4.d0)={vdd} v(xcore.xword1.x4.d0b)=0
+ v(xcore.xword1.x4.d1)=0 v(xcore.xword1.x4.d1b)={vdd} v(xcore.xword1.x5.d0)={vdd}
+ v(xcore.xword1.x5.d0b)=0 v(xcore.xword1.x5.d1)=0 v(xcore.xword1.x5.d1b)={vdd}
+ v(xcore.xword1.x6.d0)=0 v(xcore.xword1.x6.d0b)={vdd} v(xcore.xword1.x6.d1)={vdd}
+ v(xcore.xword1.x6.d1b)=0 v(xcore.xword1.x7.d0)=0 v(xcore.xword1.x7.d0b)={vdd}
+ v(xcore.xword1.x7.d1)={vdd} v(xcore.xword1.x7.d1b)=0 v(xcore.xword1.x8.d0)=0
+ v(xcore.xword1.x8.d0b)={vdd} v(xcore.xword1.x8.d1)={vdd} v(xcore.xword1.x8.d1b)=0
+ v(xcore.xword1.x9.d0)={vdd} v(xcore.xword1.x9.d0b)=0 v(xcore.xword1.x9.d1)=0
+ v(xcore.xword1.x9.d1b)={vdd} v(xcore.xword1.x10.d0)=0 v(xcore.xword1.x10.d0b)={vdd}
+ v(xcore.xword1.x10.d1)={vdd} v(xcore.xword1.x10.d1b)=0 v(xcore.xword1.x11.d0)={vdd}
+ v(xcore.xword1.x11.d0b)=0 v(xcore.xword1.x11.d1)=0 v(xcore.xword1.x11.d1b)={vdd}
+ v(xcore.xword1.x12.d0)={vdd} v(xcore.xword1.x12.d0b)=0 v(xcore.xword1.x12.d1)=0
+ v(xcore.xword1.x12.d1b)={vdd} v(xcore.xword1.x13.d0)=0 v(xcore.xword1.x13.d0b)={vdd}
+ v(xcore.xword1.x13.d1)={vdd} v(xcore.xword1.x13.d1b)=0 v(xcore.xword1.x14.d0)={vdd}
+ v(xcore.xword1.x14.d0b)=0 v(xcore.xword1.x14.d1)=0 v(xcore.xword1.x14.d1b)={vdd}
+ v(xcore.xword1.x15.d0)=0 v(xcore.xword1.x15.d0b)={vdd} v(xcore.xword1.x15.d1)={vdd}
+ v(xcore.xword1.x15.d1b)=0
.ic v(xcore.xword2.x0.d0)=0 v(xcore.xword2.x0.d0b)={vdd} v(xcore.xword2.x0.d1)={vdd}
+ v(xcore.xword2.x0.d1b)=0 v(xcore.xword2.x1.d0)=0 v(xcore.xword2.x1.d0b)={vdd}
+ v(xcore.xword2.x1.d1)={vdd} v(xcore.xword2.x1.d1b)=0 v(xcore.xword2.x2.d0)={vdd}
+ v(xcore.xword2.x2.d0b)=0 v(xcore.xword2.x2.d1)=0 v(xcore.xword2.x2.d1b)={vdd}
+ v(xcore.xword2.x3.d0)=0 v(xcore.xword2.x3.d0b)={vdd} v(xcore.xword2.x3.d1)={vdd}
+ v(xcore.xword2.x3.d1b)=0 v(xcore.xword2.x4.d0)=0 v(xcore.xword2.x4.d0b)={vdd}
+ v(xcore.xword2.x4.d1)=0 v(xcore.xword2.x4.d1b)={vdd} v(xcore.xword2.x5.d0)=0
+ v(xcore.xword2.x5.d0b)={vdd} v(xcore.xword2.x5.d1)=0 v(xcore.xword2.x5.d1b)={vdd}
+ v(xcore.xword2.x6.d0)=0 v(xcore.xword2.x6.d0b)={vdd} v(xcore.xword2.x6.d1)=0
+ v(xcore.xword2.x6.d1b)={vdd} v(xcore.xword2.x7.d0)=0 v(xcore.xword2.x7.d0b)={vdd}
+ v(xcore.xword2.x7.d1)=0 v(xcore.xword2.x7.d1b)={vdd} v(xcore.xword2.x8.d0)=0
+ v(xcore.xword2.x8.d0b)={vdd} v(xcore.xword2.x8.d1)={vdd} v(xcore.xword2.x8.d1b)=0
+ v(xcore.xword2.x9.d0)={vdd} v(xcore.xword2.x9.d0b)=0 v(xcore.xword2.x9.d1)=0
+ v(xcore.xword2.x9.d1b)={vdd} v(xcore.xword2.x10.d0)=0 v(xcore.xword2.x10.d0b)={vdd}
+ v(xcore.xword2.x10.d1)={vdd} v(xcore.xword2.x10.d1b)=0 v(xcore.xword2.x11.d0)=0
+ v(xcore.xword2.x11.d0b)={vdd} v(xcore.xword2.x11.d1)={vdd} v(xcore.xword2.x11.d1b)=0
+ v(xcore.xword2.x12.d0)={vdd} v(xcore.xword2.x12.d0b)=0 v(xcore.xword2.x12.d1)=0
+ v(xcore.xword2.x12.d1b)={vdd} v(xcore.xword2.x13.d0)=0 v(xcore.xword2.x13.d0b)={vdd}
+ v(xcore.xword2.x13.d1)={vdd} v(xcore.xword2.x13.d1b)=0 v(xcore.xword2.x14.d0)=0
+ v(xcore.xword2.x14.d0b)={vdd} v(xcore.xword2.x14.d1)={vdd} v(xcore.xword2.x14.d1b)=0
+ v(xcore.xword2.x15.d0)=0 v(xcore.xword2.x15.d0b)={vdd} v(xcore.xword2.x15.d1)={vdd}
+ v(xcore.xword2.x15.d1b)=0
.ic v(xcore.xword3.x0.d0)={vdd} v(xcore.xword3.x0.d0b)=0 v(xcore.xword3.x0.d1)=0
+ v(xcore.xword3.x0.d1b)={vdd} v(xcore.xword3.x1.d0)={vdd} v(xcore.xword3.x1.d0b)=0
+ v(xcore.xword3.x1.d1)=0 v(xcore.xword3.x1.d1b)={vdd} v(xcore.xword3.x2.d0)=0
+ v(xcore.xword3.x2.d0b)={vdd} v(xcore.xword3.x2.d1)={vdd} v(xcore.xword3.x2.d1b)=0
+ v(xcore.xword3.x3.d0)={vdd} v(xcore.xword3.x3.d0b)=0 v(xcore.xword3.x3.d1)=0
+ v(xcore.xword3.x3.d1b)={vdd} v(xcore.xword3.x4.d0)=0 v(xcore.xword3.x4.d0b)={vdd}
+ v(xcore.xword3.x4.d1)=0 v(xcore.xword3.x4.d1b)={vdd} v(xcore.xword3.x5.d0)=0
+ v(xcore.xword3.x5.d0b)={vdd} v(xcore.xword3.x5.d1)=0 v(xcore.xword3.x5.d1b)={vdd}
+ v(xcore.xword3.x6.d0)=0 v(xcore.xword3.x6.d0b)={vdd} v(xcore.xword3.x6.d1)=0
+ v(xcore.xword3.x6.d1b)={vdd} v(xcore.xword3.x7.d0)=0 v(xcore.xword3.x7.d0b)={vdd}
+ v(xcore.xword3.x7.d1)=0 v(xcore.xword3.x7.d1b)={vdd} v(xcore.xword3.x8.d0)={vdd}
+ v(xcore.xword3.x8.d0b)=0 v(xcore.xword3.x8.d1)=0 v(xcore.xword3.x8.d1b)={vdd}
+ v(xcore.xword3.x9.d0)=0 v(xcore.xword3.x9.d0b)={vdd} v(xcore.xword3.x9.d1)={vdd}
+ v(xcore.xword3.x9.d1b)=0 v(xcore.xword3.x10.d0)={vdd} v(xcore.xword3.x10.d0b)=0
+ v(xcore.xword3.x10.d1)=0 v(xcore.xword3.x10.d1b)={vdd} v(xcore.xword3.x11.d0)={vdd}
+ v(xcore.xword3.x11.d0b)=0 v(xcore.xword3.x11.d1)=0 v(xcore.xword3.x11.d1b)={vdd}
+ v(xcore.xword3.x12.d0)=0 v(xcore.xword3.x12.d0b)={vdd} v(xcore.xword3.x12.d1)={vdd}
+ v(xcore.xword3.x12.d1b)=0 v(xcore.xword3.x13.d0)={vdd} v(xcore.xword3.x13.d0b)=0
+ v(xcore.xword3.x13.d1)=0 v(xcore.xword3.x13.d1b)={vdd} v(xcore.xword3.x14.d0)={vdd}
+ v(xcore.xword3.x14.d0b)=0 v(xcore.xword3.x14.d1)=0 v(xcore.xword3.x14.d1b)={vdd}
+ v(xcore.xword3.x15.d0)={vdd} v(xcore.xword3.x15.d0b)=0 v(xcore.xword3.x15.d1)=0
+ v(xcore.xword3.x15.d1b)={vdd}
.ic v(xcore.xword4.x0.d0)=0 v(xcore.xword4.x0.d0b)={vdd} v(xcore.xword4.x0.d1)=0
+ v(xcore.xword4.x0.d1b)={vdd} v(xcore.xword4.x1.d0)=0 v(xcore.xword4.x1.d0b)={vdd}
+ v(xcore.xword4.x1.d1)=0 v(xcore.xword4.x1.d1b)={vdd} v(xcore.xword4.x2.d0)=0
+ v(xcore.xword4.x2.d0b)={vdd} v(xcore.xword4.x2.d1)=0 v(xcore.xword4.x2.d1b)={vdd}
+ v(xcore.xword4.x3.d0)=0 v(xcore.xword4.x3.d0b)={vdd} v(xcore.xword4.x3.d1)=0
+ v(xcore.xword4.x3.d1b)={vdd} v(xcore.xword4.x4.d0)={vdd} v(xcore.xword4.x4.d0b)=0
+ v(xcore.xword4.x4.d1)=0 v(xcore.xword4.x4.d1b)={vdd} v(xcore.xword4.x5.d0)={vdd}
+ v(xcore.xword4.x5.d0b)=0 v(xcore.xword4.x5.d1)=0 v(xcore.xword4.x5.d1b)={vdd}
+ v(xcore.xword4.x6.d0)={vdd} v(xcore.xword4.x6.d0b)=0 v(xcore.xword4.x6.d1)=0
+ v(xcore.xword4.x6.d1b)={vdd} v(xcore.xword4.x7.d0)={vdd} v(xcore.xword4.x7.d0b)=0
+ v(xcore.xword4.x7.d1)=0 v(xcore.xword4.x7.d1b)={vdd} v(xcore.xword4.x8.d0)=0
+ v(xcore.xword4.x8.d0b)={vdd} v(xcore.xword4.x8.d1)={vdd} v(xcore.xword4.x8.d1b)=0
+ v(xcore.xword4.x9.d0)=0 v(xcore.xword4.x9.d0b)={vdd} v(xcore.xword4.x9.d1)={vdd}
+ v(xcore.xword4.x9.d1b)=0 v(xcore.xword4.x10.d0)=0 v(xcore.xword4.x10.d0b)={vdd}
+ v(xcore.xword4.x10.d1)={vdd} v(xcore.xword4.x10.d1b)=0 v(xcore.xword4.x11.d0)=0
+ v(xcore.xword4.x11.d0b)={vdd} v(xcore.xword4.x11.d1)={vdd} v(xcore.xword4.x11.d1b)=0
+ v(xcore.xword4.x12.d0)=0 v(xcore.xword4.x12.d0b)={vdd} v(xcore.xword4.x12.d1)=0
+ v(xcore.xword4.x12.d1b)={vdd} v(xcore.xword4.x13.d0)=0 v(xcore.xword4.x13.d0b)={vdd}
+ v(xcore.xword4.x13.d1)=0 v(xcore.xword4.x13.d1b)={vdd} v(xcore.xword4.x14.d0)=0
+ v(xcore.xword4.x14.d0b)={vdd} v(xcore.xword4.x14.d1)=0 v(xcore.xword4.x14.d1b)={vdd}
+ v(xcore.xword4.x15.d0)=0 v(xcore.xword4.x15.d0b)={vdd} v(xcore.xword4.x15.d1)=0
+ v(xcore.xword4.x15.d1b)={vdd}
.ic v(xcore.xword5.x0.d0)=0 v(xcore.xword5.x0.d0b)={vdd} v(xcore.xword5.x0.d1)=0
+ v(xcore.xword5.x0.d1b)={vdd} v(xcore.xword5.x1.d0)=0 v(xcore.xword5.x1.d0b)={vdd}
+ v(xcore.xword5.x1.d1)=0 v(xcore.xword5.x1.d1b)={vdd} v(xcore.xword5.x2.d0)=0
+ v(xcore.xword5.x2.d0b)={vdd} v(xcore.xword5.x2.d1)=0 v(xcore.xword5.x2.d1b)={vdd}
+ v(xcore.xword5.x3.d0)=0 v(xcore.xword5.x3.d0b)={vdd} v(xcore.xword5.x3.d1)=0
+ v(xcore.xword5.x3.d1b)={vdd} v(xcore.xword5.x4.d0)=0 v(xcore.xword5.x4.d0b)={vdd}
+ v(xcore.xword5.x4.d1)={vdd} v(xcore.xword5.x4.d1b)=0 v(xcore.xword5.x5.d0)=0
+ v(xcore.xword5.x5.d0b)={vdd} v(xcore.xword5.x5.d1)={vdd} v(xcore.xword5.x5.d1b)=0
+ v(xcore.xword5.x6.d0)=0 v(xcore.xword5.x6.d0b)={vdd} v(xcore.xword5.x6.d1)={vdd}
+ v(xcore.xword5.x6.d1b)=0 v(xcore.xword5.x7.d0)=0 v(xcore.xword5.x7.d0b)={vdd}
+ v(xcore.xword5.x7.d1)={vdd} v(xcore.xword5.x7.d1b)=0 v(xcore.xword5.x8.d0)={vdd}
+ v(xcore.xword5.x8.d0b)=0 v(xcore.xword5.x8.d1)=0 v(xcore.xword5.x8.d1b)={vdd}
+ v(xcore.xword5.x9.d0)={vdd} v(xcore.xword5.x9.d0b)=0 v(xcore.xword5.x9.d1)=0
+ v(xcore.xword5.x9.d1b)={vdd} v(xcore.xword5.x10.d0)={vdd} v(xcore.xword5.x10.d0b)=0
+ v(xcore.xword5.x10.d1)=0 v(xcore.xword5.x10.d1b)={vdd} v(xcore.xword5.x11.d0)={vdd}
+ v(xcore.xword5.x11.d0b)=0 v(xcore.xword5.x11.d1)=0 v(xcore.xword5.x11.d1b)={vdd}
+ v(xcore.xword5.x12.d0)=0 v(xcore.xword5.x12.d0b)={vdd} v(xcore.xword5.x12.d1)=0
+ v(xcore.xword5.x12.d1b)={vdd} v(xcore.xword5.x13.d0)=0 v(xcore.xword5.x13.d0b)={vdd}
+ v(xcore.xword5.x13.d1)=0 v(xcore.xword5.x13.d1b)={vdd} v(xcore.xword5.x14.d0)=0
+ v(xcore.xword5.x14.d0b)={vdd} v(xcore.xword5.x14.d1)=0 v(xcore.xword5.x14.d1b)={vdd}
+ v(xcore.xword5.x15.d0)=0 v(xcore.xword5.x15.d0b)={vdd} v(xcore.xword5.x15.d1)=0
+ v(xcore.xword5.x15.d1b)={vdd}
.ic v(xcore.xword6.x0.d0)={vdd} v(xcore.xword6.x0.d0b)=0 v(xcore.xword6.x0.d1)=0
+ v(xcore.xword6.x0.d1b)={vdd} v(xcore.xword6.x1.d0)=0 v(xcore.xword6.x1.d0b)={vdd}
+ v(xcore.xword6.x1.d1)={vdd} v(xcore.xword6.x1.d1b)=0 v(xcore.xword6.x2.d0)=0
+ v(xcore.xword6.x2.d0b)={vdd} v(xcore.xword6.x2.d1)={vdd} v(xcore.xword6.x2.d1b)=0
+ v(xcore.xword6.x3.d0)=0 v(xcore.xword6.x3.d0b)={vdd} v(xcore.xword6.x3.d1)={vdd}
+ v(xcore.xword6.x3.d1b)=0 v(xcore.xword6.x4.d0)=0 v(xcore.xword6.x4.d0b)={vdd}
+ v(xcore.xword6.x4.d1)={vdd} v(xcore.xword6.x4.d1b)=0 v(xcore.xword6.x5.d0)=0
+ v(xcore.xword6.x5.d0b)={vdd} v(xcore.xword6.x5.d1)={vdd} v(xcore.xword6.x5.d1b)=0
+ v(xcore.xword6.x6.d0)=0 v(xcore.xword6.x6.d0b)={vdd} v(xcore.xword6.x6.d1)={vdd}
+ v(xcore.xword6.x6.d1b)=0 v(xcore.xword6.x7.d0)=0 v(xcore.xword6.x7.d0b)={vdd}
+ v(xcore.xword6.x7.d1)={vdd} v(xcore.xword6.x7.d1b)=0 v(xcore.xword6.x8.d0)=0
+ v(xcore.xword6.x8.d0b)={vdd} v(xcore.xword6.x8.d1)={vdd} v(xcore.xword6.x8.d1b)=0
+ v(xcore.xword6.x9.d0)=0 v(xcore.xword6.x9.d0b)={vdd} v(xcore.xword6.x9.d1)={vdd}
+ v(xcore.xword6.x9.d1b)=0 v(xcore.xword6.x10.d0)=0 v(xcore.xword6.x10.d0b)={vdd}
+ v(xcore.xword6.x10.d1)={vdd} v(xcore.xword6.x10.d1b)=0 v(xcore.xword6.x11.d0)=0
+ v(xcore.xword6.x11.d0b)={vdd} v(xcore.xword6.x11.d1)={vdd} v(xcore.xword6.x11.d1b)=0
+ v(xcore.xword6.x12.d0)=0 v(xcore.xword6.x12.d0b)={vdd} v(xcore.xword6.x12.d1)={vdd}
+ v(xcore.xword6.x12.d1b)=0 v(xcore.xword6.x13.d0)=0 v(xcore.xword6.x13.d0b)={vdd}
+ v(xcore.xword6.x13.d1)={vdd} v(xcore.xword6.x13.d1b)=0 v(xcore.xword6.x14.d0)=0
+ v(xcore.xword6.x14.d0b)={vdd} v(xcore.xword6.x14.d1)={vdd} v(xcore.xword6.x14.d1b)=0
+ v(xcore.xword6.x15.d0)={vdd} v(xcore.xword6.x15.d0b)=0 v(xcore.xword6.x15.d1)=0
+ v(xcore.xword6.x15.d1b)={vdd}
.ic v(xcore.xword7.x0.d0)=0 v(xcore.xword7.x0.d0b)={vdd} v(xcore.xword7.x0.d1)={vdd}
+ v(xcore.xword7.x0.d1b)=0 v(xcore.xword7.x1.d0)={vdd} v(xcore.xword7.x1.d0b)=0
+ v(xcore.xword7.x1.d1)=0 v(xcore.xword7.x1.d1b)={vdd} v(xcore.xword7.x2.d0)={vdd}
+ v(xcore.xword7.x2.d0b)=0 v(xcore.xword7.x2.d1)=0 v(xcore.xword7.x2.d1b)={vdd}
+ v(xcore.xword7.x3.d0)={vdd} v(xcore.xword7.x3.d0b)=0 v(xcore.xword7.x3.d1)=0
+ v(xcore.xword7.x3.d1b)={vdd} v(xcore.xword7.x4.d0)={vdd} v(xcore.xword7.x4.d0b)=0
+ v(xcore.xword7.x4.d1)=0 v(xcore.xword7.x4.d1b)={vdd} v(xcore.xword7.x5.d0)={vdd}
+ v(xcore.xword7.x5.d0b)=0 v(xcore.xword7.x5.d1)=0 v(xcore.xword7.x5.d1b)={vdd}
+ v(xcore.xword7.x6.d0)={vdd} v(xcore.xword7.x6.d0b)=0 v(xcore.xword7.x6.d1)=0
+ v(xcore.xword7.x6.d1b)={vdd} v(xcore.xword7.x7.d0)={vdd} v(xcore.xword7.x7.d0b)=0
+ v(xcore.xword7.x7.d1)=0 v(xcore.xword7.x7.d1b)={vdd} v(xcore.xword7.x8.d0)={vdd}
+ v(xcore.xword7.x8.d0b)=0 v(xcore.xword7.x8.d1)=0 v(xcore.xword7.x8.d1b)={vdd}
+ v(xcore.xword7.x9.d0)={vdd} v(xcore.xword7.x9.d0b)=0 v(xcore.xword7.x9.d1)=0
+ v(xcore.xword7.x9.d1b)={vdd} v(xcore.xword7.x10.d0)={vdd} v(xcore.xword7.x10.d0b)=0
+ v(xcore.xword7.x10.d1)=0 v(xcore.xword7.x10.d1b)={vdd} v(xcore.xword7.x11.d0)={vdd}
+ v(xcore.xword7.x11.d0b)=0 v(xcore.xword7.x11.d1)=0 v(xcore.xword7.x11.d1b)={vdd}
+ v(xcore.xword7.x12.d0)={vdd} v(xcore.xword7.x12.d0b)=0 v(xcore.xword7.x12.d1)=0
+ v(xcore.xword7.x12.d1b)={vdd} v(xcore.xword7.x13.d0)={vdd} v(xcore.xword7.x13.d0b)=0
+ v(xcore.xword7.x13.d1)=0 v(xcore.xword7.x13.d1b)={vdd} v(xcore.xword7.x14.d0)={vdd}
+ v(xcore.xword7.x14.d0b)=0 v(xcore.xword7.x14.d1)=0 v(xcore.xword7.x14.d1b)={vdd}
+ v(xcore.xword7.x15.d0)=0 v(xcore.xword7.x15.d0b)={vdd} v(xcore.xword7.x15.d1)={vdd}
+ v(xcore.xword7.x15.d1b)=0
* vdd at its level and the header off from the start, as the reset leaves it; at 0 V
* the header's gates would charge vddp before the gate drivers settle
.ic v(vdd)={vdd} v(xcore.xheader.g1)={vdd} v(xcore.xheader.g2)={vdd}

.control
set num_threads=1
save match0 match1 match2 match3 match4 match5 match6 match7 xcore.lat xcore.vddp vsupply#branch vseq#branch xcore.xword0.x0.d0 xcore.xword0.x0.d1 xcore.xword1.x0.d1 xcore.xword1.x0.d0 xcore.xword2.x0.d1 xcore.xword2.x0.d0 xcore.xword3.x0.d0 xcore.xword3.x0.d1 xcore.xword4.x4.d0 xcore.xword4.x4.d1 xcore.xword5.x4.d1 xcore.xword5.x4.d0 xcore.xword6.x0.d0 xcore.xword6.x0.d1 xcore.xword7.x0.d1 xcore.xword7.x0.d0
tran 20p 105.000n 0 100p uic
let forced_errors = 0
let forced_errors_0 = 0
meas tran forced_errors_0 find v(xcore.xword0.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_0 lt vhalf)
let forced_errors_1 = 2 * vhalf
meas tran forced_errors_1 find v(xcore.xword0.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_1 gt vhalf)
let forced_errors_2 = 0
meas tran forced_errors_2 find v(xcore.xword1.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_2 lt vhalf)
let forced_errors_3 = 2 * vhalf
meas tran forced_errors_3 find v(xcore.xword1.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_3 gt vhalf)
let forced_errors_4 = 0
meas tran forced_errors_4 find v(xcore.xword2.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_4 lt vhalf)
let forced_errors_5 = 2 * vhalf
meas tran forced_errors_5 find v(xcore.xword2.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_5 gt vhalf)
let forced_errors_6 = 0
meas tran forced_errors_6 find v(xcore.xword3.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_6 lt vhalf)
let forced_errors_7 = 2 * vhalf
meas tran forced_errors_7 find v(xcore.xword3.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_7 gt vhalf)
let forced_errors_8 = 0
meas tran forced_errors_8 find v(xcore.xword4.x4.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_8 lt vhalf)
let forced_errors_9 = 2 * vhalf
meas tran forced_errors_9 find v(xcore.xword4.x4.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_9 gt vhalf)
let forced_errors_10 = 0
meas tran forced_errors_10 find v(xcore.xword5.x4.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_10 lt vhalf)
let forced_errors_11 = 2 * vhalf
meas tran forced_errors_11 find v(xcore.xword5.x4.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_11 gt vhalf)
let forced_errors_12 = 0
meas tran forced_errors_12 find v(xcore.xword6.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_12 lt vhalf)
let forced_errors_13 = 2 * vhalf
meas tran forced_errors_13 find v(xcore.xword6.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_13 gt vhalf)
let forced_errors_14 = 0
meas tran forced_errors_14 find v(xcore.xword7.x0.d1) at=60.000n
let forced_errors = forced_errors + (forced_errors_14 lt vhalf)
let forced_errors_15 = 2 * vhalf
meas tran forced_errors_15 find v(xcore.xword7.x0.d0) at=60.000n
let forced_errors = forced_errors + (forced_errors_15 gt vhalf)
echo "forced_errors = $&forced_errors"
let bit_errors = 0
meas tran lat0 max v(xcore.lat) from=45.000n to=50.000n
let open0 = lat0 gt vhalf
meas tran k0w0 find v(match0) at=53.000n
let g0w0 = k0w0 gt vhalf
let wrong = abs(g0w0 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w1 find v(match1) at=53.000n
let g0w1 = k0w1 gt vhalf
let wrong = abs(g0w1 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w2 find v(match2) at=53.000n
let g0w2 = k0w2 gt vhalf
let wrong = abs(g0w2 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w3 find v(match3) at=53.000n
let g0w3 = k0w3 gt vhalf
let wrong = abs(g0w3 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w4 find v(match4) at=53.000n
let g0w4 = k0w4 gt vhalf
let wrong = abs(g0w4 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w5 find v(match5) at=53.000n
let g0w5 = k0w5 gt vhalf
let wrong = abs(g0w5 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w6 find v(match6) at=53.000n
let g0w6 = k0w6 gt vhalf
let wrong = abs(g0w6 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
meas tran k0w7 find v(match7) at=53.000n
let g0w7 = k0w7 gt vhalf
let wrong = abs(g0w7 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open0
echo "key 0: 0000/ffff expected 00000000 latched $&g0w0 $&g0w1 $&g0w2 $&g0w3 $&g0w4 $&g0w5 $&g0w6 $&g0w7"
meas tran lat1 max v(xcore.lat) from=55.000n to=60.000n
let open1 = lat1 gt vhalf
meas tran k1w0 find v(match0) at=63.000n
let g1w0 = k1w0 gt vhalf
let wrong = abs(g1w0 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w1 find v(match1) at=63.000n
let g1w1 = k1w1 gt vhalf
let wrong = abs(g1w1 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w2 find v(match2) at=63.000n
let g1w2 = k1w2 gt vhalf
let wrong = abs(g1w2 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w3 find v(match3) at=63.000n
let g1w3 = k1w3 gt vhalf
let wrong = abs(g1w3 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w4 find v(match4) at=63.000n
let g1w4 = k1w4 gt vhalf
let wrong = abs(g1w4 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w5 find v(match5) at=63.000n
let g1w5 = k1w5 gt vhalf
let wrong = abs(g1w5 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w6 find v(match6) at=63.000n
let g1w6 = k1w6 gt vhalf
let wrong = abs(g1w6 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
meas tran k1w7 find v(match7) at=63.000n
let g1w7 = k1w7 gt vhalf
let wrong = abs(g1w7 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open1
echo "key 1: ffff/ffff expected 00000000 latched $&g1w0 $&g1w1 $&g1w2 $&g1w3 $&g1w4 $&g1w5 $&g1w6 $&g1w7"
meas tran lat2 max v(xcore.lat) from=65.000n to=70.000n
let open2 = lat2 gt vhalf
meas tran k2w0 find v(match0) at=73.000n
let g2w0 = k2w0 gt vhalf
let wrong = abs(g2w0 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w1 find v(match1) at=73.000n
let g2w1 = k2w1 gt vhalf
let wrong = abs(g2w1 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w2 find v(match2) at=73.000n
let g2w2 = k2w2 gt vhalf
let wrong = abs(g2w2 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w3 find v(match3) at=73.000n
let g2w3 = k2w3 gt vhalf
let wrong = abs(g2w3 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w4 find v(match4) at=73.000n
let g2w4 = k2w4 gt vhalf
let wrong = abs(g2w4 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w5 find v(match5) at=73.000n
let g2w5 = k2w5 gt vhalf
let wrong = abs(g2w5 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w6 find v(match6) at=73.000n
let g2w6 = k2w6 gt vhalf
let wrong = abs(g2w6 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
meas tran k2w7 find v(match7) at=73.000n
let g2w7 = k2w7 gt vhalf
let wrong = abs(g2w7 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open2
echo "key 2: 0000/ffff expected 00000000 latched $&g2w0 $&g2w1 $&g2w2 $&g2w3 $&g2w4 $&g2w5 $&g2w6 $&g2w7"
meas tran lat3 max v(xcore.lat) from=75.000n to=80.000n
let open3 = lat3 gt vhalf
meas tran k3w0 find v(match0) at=83.000n
let g3w0 = k3w0 gt vhalf
let wrong = abs(g3w0 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w1 find v(match1) at=83.000n
let g3w1 = k3w1 gt vhalf
let wrong = abs(g3w1 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w2 find v(match2) at=83.000n
let g3w2 = k3w2 gt vhalf
let wrong = abs(g3w2 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w3 find v(match3) at=83.000n
let g3w3 = k3w3 gt vhalf
let wrong = abs(g3w3 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w4 find v(match4) at=83.000n
let g3w4 = k3w4 gt vhalf
let wrong = abs(g3w4 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w5 find v(match5) at=83.000n
let g3w5 = k3w5 gt vhalf
let wrong = abs(g3w5 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w6 find v(match6) at=83.000n
let g3w6 = k3w6 gt vhalf
let wrong = abs(g3w6 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
meas tran k3w7 find v(match7) at=83.000n
let g3w7 = k3w7 gt vhalf
let wrong = abs(g3w7 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open3
echo "key 3: ffff/ffff expected 00000000 latched $&g3w0 $&g3w1 $&g3w2 $&g3w3 $&g3w4 $&g3w5 $&g3w6 $&g3w7"
meas tran lat4 max v(xcore.lat) from=85.000n to=90.000n
let open4 = lat4 gt vhalf
meas tran k4w0 find v(match0) at=93.000n
let g4w0 = k4w0 gt vhalf
let wrong = abs(g4w0 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w1 find v(match1) at=93.000n
let g4w1 = k4w1 gt vhalf
let wrong = abs(g4w1 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w2 find v(match2) at=93.000n
let g4w2 = k4w2 gt vhalf
let wrong = abs(g4w2 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w3 find v(match3) at=93.000n
let g4w3 = k4w3 gt vhalf
let wrong = abs(g4w3 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w4 find v(match4) at=93.000n
let g4w4 = k4w4 gt vhalf
let wrong = abs(g4w4 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w5 find v(match5) at=93.000n
let g4w5 = k4w5 gt vhalf
let wrong = abs(g4w5 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w6 find v(match6) at=93.000n
let g4w6 = k4w6 gt vhalf
let wrong = abs(g4w6 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
meas tran k4w7 find v(match7) at=93.000n
let g4w7 = k4w7 gt vhalf
let wrong = abs(g4w7 - 0)
let bit_errors = bit_errors + 1 - (1 - wrong) * open4
echo "key 4: 0000/ffff expected 00000000 latched $&g4w0 $&g4w1 $&g4w2 $&g4w3 $&g4w4 $&g4w5 $&g4w6 $&g4w7"
meas tran charge integ i(Vsupply) from=60.000n to=80.000n
meas tran charge_seq integ i(Vseq) from=60.000n to=80.000n
let search_pj = -charge * vsupply / 2 * 1e12
let seq_pj = charge_seq * vsupply / 2 * 1e12
let core_pj = search_pj - seq_pj
echo "bit_errors = $&bit_errors"
if forced_errors = 0
  echo "search_pj = $&search_pj"
end
echo "seq_pj = $&seq_pj"
echo "core_pj = $&core_pj"
.endc
.end
