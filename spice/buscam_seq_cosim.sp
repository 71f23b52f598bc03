* buscam_seq under Icarus by d_cosim, with bridges to its analog pins

.subckt buscam_seq_cosim
+ clk rst_n sleep op0 op1 addr0 addr1 addr2
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ care0 care1 care2 care3 care4 care5 care6 care7 care8 care9 care10 care11 care12 care13 care14 care15
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ kcare0 kcare1 kcare2 kcare3 kcare4 kcare5 kcare6 kcare7 kcare8 kcare9 kcare10 kcare11 kcare12 kcare13 kcare14 kcare15
+ eval wen
+ key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15
+ kcare_q0 kcare_q1 kcare_q2 kcare_q3 kcare_q4 kcare_q5 kcare_q6 kcare_q7 kcare_q8 kcare_q9 kcare_q10 kcare_q11 kcare_q12 kcare_q13 kcare_q14 kcare_q15
+ data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15
+ care_q0 care_q1 care_q2 care_q3 care_q4 care_q5 care_q6 care_q7 care_q8 care_q9 care_q10 care_q11 care_q12 care_q13 care_q14 care_q15
+ wl_req0 wl_req1 wl_req2 wl_req3 wl_req4 wl_req5 wl_req6 wl_req7
+ wake1 wake2 awake ready run
+ vdd vss

* Input threshold at vdd/2
.param threshold={vdd/2}
.model seq_in adc_bridge in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p

* Output levels follow vdd for a stand-in standard-cell driver
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* Icarus image of rtl/buscam_seq_cosim.sv, built by make
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/buscam_seq_cosim.vvp"]

* Inputs to digital, against vss
ainput [
+ %vd(clk vss) %vd(rst_n vss) %vd(sleep vss) %vd(op0 vss) %vd(op1 vss) %vd(addr0 vss) %vd(addr1 vss) %vd(addr2 vss)
+ %vd(data0 vss) %vd(data1 vss) %vd(data2 vss) %vd(data3 vss) %vd(data4 vss) %vd(data5 vss) %vd(data6 vss) %vd(data7 vss)
+ %vd(data8 vss) %vd(data9 vss) %vd(data10 vss) %vd(data11 vss) %vd(data12 vss) %vd(data13 vss) %vd(data14 vss) %vd(data15 vss)
+ %vd(care0 vss) %vd(care1 vss) %vd(care2 vss) %vd(care3 vss) %vd(care4 vss) %vd(care5 vss) %vd(care6 vss) %vd(care7 vss)
+ %vd(care8 vss) %vd(care9 vss) %vd(care10 vss) %vd(care11 vss) %vd(care12 vss) %vd(care13 vss) %vd(care14 vss) %vd(care15 vss)
+ %vd(key0 vss) %vd(key1 vss) %vd(key2 vss) %vd(key3 vss) %vd(key4 vss) %vd(key5 vss) %vd(key6 vss) %vd(key7 vss)
+ %vd(key8 vss) %vd(key9 vss) %vd(key10 vss) %vd(key11 vss) %vd(key12 vss) %vd(key13 vss) %vd(key14 vss) %vd(key15 vss)
+ %vd(kcare0 vss) %vd(kcare1 vss) %vd(kcare2 vss) %vd(kcare3 vss) %vd(kcare4 vss) %vd(kcare5 vss) %vd(kcare6 vss) %vd(kcare7 vss)
+ %vd(kcare8 vss) %vd(kcare9 vss) %vd(kcare10 vss) %vd(kcare11 vss) %vd(kcare12 vss) %vd(kcare13 vss) %vd(kcare14 vss) %vd(kcare15 vss)
+ ] [
+ d_clk d_rst_n d_sleep d_op0 d_op1 d_addr0 d_addr1 d_addr2
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7 d_data8 d_data9 d_data10 d_data11 d_data12 d_data13 d_data14 d_data15
+ d_care0 d_care1 d_care2 d_care3 d_care4 d_care5 d_care6 d_care7 d_care8 d_care9 d_care10 d_care11 d_care12 d_care13 d_care14 d_care15
+ d_key0 d_key1 d_key2 d_key3 d_key4 d_key5 d_key6 d_key7 d_key8 d_key9 d_key10 d_key11 d_key12 d_key13 d_key14 d_key15
+ d_kcare0 d_kcare1 d_kcare2 d_kcare3 d_kcare4 d_kcare5 d_kcare6 d_kcare7 d_kcare8 d_kcare9 d_kcare10 d_kcare11 d_kcare12 d_kcare13 d_kcare14 d_kcare15
+ ] seq_in

* Sequencer
asequencer [
+ d_clk d_rst_n d_sleep d_op0 d_op1 d_addr0 d_addr1 d_addr2
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7 d_data8 d_data9 d_data10 d_data11 d_data12 d_data13 d_data14 d_data15
+ d_care0 d_care1 d_care2 d_care3 d_care4 d_care5 d_care6 d_care7 d_care8 d_care9 d_care10 d_care11 d_care12 d_care13 d_care14 d_care15
+ d_key0 d_key1 d_key2 d_key3 d_key4 d_key5 d_key6 d_key7 d_key8 d_key9 d_key10 d_key11 d_key12 d_key13 d_key14 d_key15
+ d_kcare0 d_kcare1 d_kcare2 d_kcare3 d_kcare4 d_kcare5 d_kcare6 d_kcare7 d_kcare8 d_kcare9 d_kcare10 d_kcare11 d_kcare12 d_kcare13 d_kcare14 d_kcare15
+ ] [
+ d_eval d_wen
+ d_key_q0 d_key_q1 d_key_q2 d_key_q3 d_key_q4 d_key_q5 d_key_q6 d_key_q7 d_key_q8 d_key_q9 d_key_q10 d_key_q11 d_key_q12 d_key_q13 d_key_q14 d_key_q15
+ d_kcare_q0 d_kcare_q1 d_kcare_q2 d_kcare_q3 d_kcare_q4 d_kcare_q5 d_kcare_q6 d_kcare_q7 d_kcare_q8 d_kcare_q9 d_kcare_q10 d_kcare_q11 d_kcare_q12 d_kcare_q13 d_kcare_q14 d_kcare_q15
+ d_data_q0 d_data_q1 d_data_q2 d_data_q3 d_data_q4 d_data_q5 d_data_q6 d_data_q7 d_data_q8 d_data_q9 d_data_q10 d_data_q11 d_data_q12 d_data_q13 d_data_q14 d_data_q15
+ d_care_q0 d_care_q1 d_care_q2 d_care_q3 d_care_q4 d_care_q5 d_care_q6 d_care_q7 d_care_q8 d_care_q9 d_care_q10 d_care_q11 d_care_q12 d_care_q13 d_care_q14 d_care_q15
+ d_wl_req0 d_wl_req1 d_wl_req2 d_wl_req3 d_wl_req4 d_wl_req5 d_wl_req6 d_wl_req7
+ d_wake1 d_wake2 d_awake d_ready d_run
+ ] seq_logic

* Outputs to analog, referred to vss
aoutput [
+ d_eval d_wen
+ d_key_q0 d_key_q1 d_key_q2 d_key_q3 d_key_q4 d_key_q5 d_key_q6 d_key_q7 d_key_q8 d_key_q9 d_key_q10 d_key_q11 d_key_q12 d_key_q13 d_key_q14 d_key_q15
+ d_kcare_q0 d_kcare_q1 d_kcare_q2 d_kcare_q3 d_kcare_q4 d_kcare_q5 d_kcare_q6 d_kcare_q7 d_kcare_q8 d_kcare_q9 d_kcare_q10 d_kcare_q11 d_kcare_q12 d_kcare_q13 d_kcare_q14 d_kcare_q15
+ d_data_q0 d_data_q1 d_data_q2 d_data_q3 d_data_q4 d_data_q5 d_data_q6 d_data_q7 d_data_q8 d_data_q9 d_data_q10 d_data_q11 d_data_q12 d_data_q13 d_data_q14 d_data_q15
+ d_care_q0 d_care_q1 d_care_q2 d_care_q3 d_care_q4 d_care_q5 d_care_q6 d_care_q7 d_care_q8 d_care_q9 d_care_q10 d_care_q11 d_care_q12 d_care_q13 d_care_q14 d_care_q15
+ d_wl_req0 d_wl_req1 d_wl_req2 d_wl_req3 d_wl_req4 d_wl_req5 d_wl_req6 d_wl_req7
+ d_wake1 d_wake2 d_awake d_ready d_run
+ ] [
+ %vd(a_eval vss) %vd(a_wen vss)
+ %vd(a_key_q0 vss) %vd(a_key_q1 vss) %vd(a_key_q2 vss) %vd(a_key_q3 vss) %vd(a_key_q4 vss) %vd(a_key_q5 vss) %vd(a_key_q6 vss) %vd(a_key_q7 vss)
+ %vd(a_key_q8 vss) %vd(a_key_q9 vss) %vd(a_key_q10 vss) %vd(a_key_q11 vss) %vd(a_key_q12 vss) %vd(a_key_q13 vss) %vd(a_key_q14 vss) %vd(a_key_q15 vss)
+ %vd(a_kcare_q0 vss) %vd(a_kcare_q1 vss) %vd(a_kcare_q2 vss) %vd(a_kcare_q3 vss) %vd(a_kcare_q4 vss) %vd(a_kcare_q5 vss) %vd(a_kcare_q6 vss) %vd(a_kcare_q7 vss)
+ %vd(a_kcare_q8 vss) %vd(a_kcare_q9 vss) %vd(a_kcare_q10 vss) %vd(a_kcare_q11 vss) %vd(a_kcare_q12 vss) %vd(a_kcare_q13 vss) %vd(a_kcare_q14 vss) %vd(a_kcare_q15 vss)
+ %vd(a_data_q0 vss) %vd(a_data_q1 vss) %vd(a_data_q2 vss) %vd(a_data_q3 vss) %vd(a_data_q4 vss) %vd(a_data_q5 vss) %vd(a_data_q6 vss) %vd(a_data_q7 vss)
+ %vd(a_data_q8 vss) %vd(a_data_q9 vss) %vd(a_data_q10 vss) %vd(a_data_q11 vss) %vd(a_data_q12 vss) %vd(a_data_q13 vss) %vd(a_data_q14 vss) %vd(a_data_q15 vss)
+ %vd(a_care_q0 vss) %vd(a_care_q1 vss) %vd(a_care_q2 vss) %vd(a_care_q3 vss) %vd(a_care_q4 vss) %vd(a_care_q5 vss) %vd(a_care_q6 vss) %vd(a_care_q7 vss)
+ %vd(a_care_q8 vss) %vd(a_care_q9 vss) %vd(a_care_q10 vss) %vd(a_care_q11 vss) %vd(a_care_q12 vss) %vd(a_care_q13 vss) %vd(a_care_q14 vss) %vd(a_care_q15 vss)
+ %vd(a_wl_req0 vss) %vd(a_wl_req1 vss) %vd(a_wl_req2 vss) %vd(a_wl_req3 vss) %vd(a_wl_req4 vss) %vd(a_wl_req5 vss) %vd(a_wl_req6 vss) %vd(a_wl_req7 vss)
+ %vd(a_wake1 vss) %vd(a_wake2 vss) %vd(a_awake vss) %vd(a_ready vss) %vd(a_run vss)
+ ] seq_out

* Driver resistance, 2 kOhm a pin
rout_eval a_eval eval 2k
rout_wen a_wen wen 2k
rout_key_q0 a_key_q0 key_q0 2k
rout_key_q1 a_key_q1 key_q1 2k
rout_key_q2 a_key_q2 key_q2 2k
rout_key_q3 a_key_q3 key_q3 2k
rout_key_q4 a_key_q4 key_q4 2k
rout_key_q5 a_key_q5 key_q5 2k
rout_key_q6 a_key_q6 key_q6 2k
rout_key_q7 a_key_q7 key_q7 2k
rout_key_q8 a_key_q8 key_q8 2k
rout_key_q9 a_key_q9 key_q9 2k
rout_key_q10 a_key_q10 key_q10 2k
rout_key_q11 a_key_q11 key_q11 2k
rout_key_q12 a_key_q12 key_q12 2k
rout_key_q13 a_key_q13 key_q13 2k
rout_key_q14 a_key_q14 key_q14 2k
rout_key_q15 a_key_q15 key_q15 2k
rout_kcare_q0 a_kcare_q0 kcare_q0 2k
rout_kcare_q1 a_kcare_q1 kcare_q1 2k
rout_kcare_q2 a_kcare_q2 kcare_q2 2k
rout_kcare_q3 a_kcare_q3 kcare_q3 2k
rout_kcare_q4 a_kcare_q4 kcare_q4 2k
rout_kcare_q5 a_kcare_q5 kcare_q5 2k
rout_kcare_q6 a_kcare_q6 kcare_q6 2k
rout_kcare_q7 a_kcare_q7 kcare_q7 2k
rout_kcare_q8 a_kcare_q8 kcare_q8 2k
rout_kcare_q9 a_kcare_q9 kcare_q9 2k
rout_kcare_q10 a_kcare_q10 kcare_q10 2k
rout_kcare_q11 a_kcare_q11 kcare_q11 2k
rout_kcare_q12 a_kcare_q12 kcare_q12 2k
rout_kcare_q13 a_kcare_q13 kcare_q13 2k
rout_kcare_q14 a_kcare_q14 kcare_q14 2k
rout_kcare_q15 a_kcare_q15 kcare_q15 2k
rout_data_q0 a_data_q0 data_q0 2k
rout_data_q1 a_data_q1 data_q1 2k
rout_data_q2 a_data_q2 data_q2 2k
rout_data_q3 a_data_q3 data_q3 2k
rout_data_q4 a_data_q4 data_q4 2k
rout_data_q5 a_data_q5 data_q5 2k
rout_data_q6 a_data_q6 data_q6 2k
rout_data_q7 a_data_q7 data_q7 2k
rout_data_q8 a_data_q8 data_q8 2k
rout_data_q9 a_data_q9 data_q9 2k
rout_data_q10 a_data_q10 data_q10 2k
rout_data_q11 a_data_q11 data_q11 2k
rout_data_q12 a_data_q12 data_q12 2k
rout_data_q13 a_data_q13 data_q13 2k
rout_data_q14 a_data_q14 data_q14 2k
rout_data_q15 a_data_q15 data_q15 2k
rout_care_q0 a_care_q0 care_q0 2k
rout_care_q1 a_care_q1 care_q1 2k
rout_care_q2 a_care_q2 care_q2 2k
rout_care_q3 a_care_q3 care_q3 2k
rout_care_q4 a_care_q4 care_q4 2k
rout_care_q5 a_care_q5 care_q5 2k
rout_care_q6 a_care_q6 care_q6 2k
rout_care_q7 a_care_q7 care_q7 2k
rout_care_q8 a_care_q8 care_q8 2k
rout_care_q9 a_care_q9 care_q9 2k
rout_care_q10 a_care_q10 care_q10 2k
rout_care_q11 a_care_q11 care_q11 2k
rout_care_q12 a_care_q12 care_q12 2k
rout_care_q13 a_care_q13 care_q13 2k
rout_care_q14 a_care_q14 care_q14 2k
rout_care_q15 a_care_q15 care_q15 2k
rout_wl_req0 a_wl_req0 wl_req0 2k
rout_wl_req1 a_wl_req1 wl_req1 2k
rout_wl_req2 a_wl_req2 wl_req2 2k
rout_wl_req3 a_wl_req3 wl_req3 2k
rout_wl_req4 a_wl_req4 wl_req4 2k
rout_wl_req5 a_wl_req5 wl_req5 2k
rout_wl_req6 a_wl_req6 wl_req6 2k
rout_wl_req7 a_wl_req7 wl_req7 2k
rout_wake1 a_wake1 wake1 2k
rout_wake2 a_wake2 wake2 2k
rout_awake a_awake awake 2k
rout_ready a_ready ready 2k
rout_run a_run run 2k

.ends buscam_seq_cosim
