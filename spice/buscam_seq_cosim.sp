* buscam_seq under Icarus by d_cosim, with bridges to its analog pins
* (typed out by scripts/gen_seq_cosim.py; edit the script, not this file)

.subckt buscam_seq_cosim clk rst_n sleep op0 op1 addr0 addr1 addr2 data0 data1 data2 data3 data4
+ data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 care0 care1 care2 care3
+ care4 care5 care6 care7 care8 care9 care10 care11 care12 care13 care14 care15 key0 key1 key2 key3
+ key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 kcare0 kcare1 kcare2 kcare3
+ kcare4 kcare5 kcare6 kcare7 kcare8 kcare9 kcare10 kcare11 kcare12 kcare13 kcare14 kcare15 eval wen
+ key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12
+ key_q13 key_q14 key_q15 kcare_q0 kcare_q1 kcare_q2 kcare_q3 kcare_q4 kcare_q5 kcare_q6 kcare_q7
+ kcare_q8 kcare_q9 kcare_q10 kcare_q11 kcare_q12 kcare_q13 kcare_q14 kcare_q15 data_q0 data_q1
+ data_q2 data_q3 data_q4 data_q5 data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12
+ data_q13 data_q14 data_q15 care_q0 care_q1 care_q2 care_q3 care_q4 care_q5 care_q6 care_q7 care_q8
+ care_q9 care_q10 care_q11 care_q12 care_q13 care_q14 care_q15 wl_req0 wl_req1 wl_req2 wl_req3
+ wl_req4 wl_req5 wl_req6 wl_req7 wake1 wake2 awake ready run vdd vss

* input threshold at vdd/2
.param threshold={vdd/2}
.model seq_in adc_bridge in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p

* output levels follow vdd, for a stand-in standard-cell driver
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* Icarus image of rtl/buscam_seq_cosim.sv, built by make
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/buscam_seq_cosim.vvp"]

* inputs to digital, against vss
ain_clk [%vd(clk vss)] [i0] seq_in
ain_rst_n [%vd(rst_n vss)] [i1] seq_in
ain_sleep [%vd(sleep vss)] [i2] seq_in
ain_op0 [%vd(op0 vss)] [i3] seq_in
ain_op1 [%vd(op1 vss)] [i4] seq_in
ain_addr0 [%vd(addr0 vss)] [i5] seq_in
ain_addr1 [%vd(addr1 vss)] [i6] seq_in
ain_addr2 [%vd(addr2 vss)] [i7] seq_in
ain_data0 [%vd(data0 vss)] [i8] seq_in
ain_data1 [%vd(data1 vss)] [i9] seq_in
ain_data2 [%vd(data2 vss)] [i10] seq_in
ain_data3 [%vd(data3 vss)] [i11] seq_in
ain_data4 [%vd(data4 vss)] [i12] seq_in
ain_data5 [%vd(data5 vss)] [i13] seq_in
ain_data6 [%vd(data6 vss)] [i14] seq_in
ain_data7 [%vd(data7 vss)] [i15] seq_in
ain_data8 [%vd(data8 vss)] [i16] seq_in
ain_data9 [%vd(data9 vss)] [i17] seq_in
ain_data10 [%vd(data10 vss)] [i18] seq_in
ain_data11 [%vd(data11 vss)] [i19] seq_in
ain_data12 [%vd(data12 vss)] [i20] seq_in
ain_data13 [%vd(data13 vss)] [i21] seq_in
ain_data14 [%vd(data14 vss)] [i22] seq_in
ain_data15 [%vd(data15 vss)] [i23] seq_in
ain_care0 [%vd(care0 vss)] [i24] seq_in
ain_care1 [%vd(care1 vss)] [i25] seq_in
ain_care2 [%vd(care2 vss)] [i26] seq_in
ain_care3 [%vd(care3 vss)] [i27] seq_in
ain_care4 [%vd(care4 vss)] [i28] seq_in
ain_care5 [%vd(care5 vss)] [i29] seq_in
ain_care6 [%vd(care6 vss)] [i30] seq_in
ain_care7 [%vd(care7 vss)] [i31] seq_in
ain_care8 [%vd(care8 vss)] [i32] seq_in
ain_care9 [%vd(care9 vss)] [i33] seq_in
ain_care10 [%vd(care10 vss)] [i34] seq_in
ain_care11 [%vd(care11 vss)] [i35] seq_in
ain_care12 [%vd(care12 vss)] [i36] seq_in
ain_care13 [%vd(care13 vss)] [i37] seq_in
ain_care14 [%vd(care14 vss)] [i38] seq_in
ain_care15 [%vd(care15 vss)] [i39] seq_in
ain_key0 [%vd(key0 vss)] [i40] seq_in
ain_key1 [%vd(key1 vss)] [i41] seq_in
ain_key2 [%vd(key2 vss)] [i42] seq_in
ain_key3 [%vd(key3 vss)] [i43] seq_in
ain_key4 [%vd(key4 vss)] [i44] seq_in
ain_key5 [%vd(key5 vss)] [i45] seq_in
ain_key6 [%vd(key6 vss)] [i46] seq_in
ain_key7 [%vd(key7 vss)] [i47] seq_in
ain_key8 [%vd(key8 vss)] [i48] seq_in
ain_key9 [%vd(key9 vss)] [i49] seq_in
ain_key10 [%vd(key10 vss)] [i50] seq_in
ain_key11 [%vd(key11 vss)] [i51] seq_in
ain_key12 [%vd(key12 vss)] [i52] seq_in
ain_key13 [%vd(key13 vss)] [i53] seq_in
ain_key14 [%vd(key14 vss)] [i54] seq_in
ain_key15 [%vd(key15 vss)] [i55] seq_in
ain_kcare0 [%vd(kcare0 vss)] [i56] seq_in
ain_kcare1 [%vd(kcare1 vss)] [i57] seq_in
ain_kcare2 [%vd(kcare2 vss)] [i58] seq_in
ain_kcare3 [%vd(kcare3 vss)] [i59] seq_in
ain_kcare4 [%vd(kcare4 vss)] [i60] seq_in
ain_kcare5 [%vd(kcare5 vss)] [i61] seq_in
ain_kcare6 [%vd(kcare6 vss)] [i62] seq_in
ain_kcare7 [%vd(kcare7 vss)] [i63] seq_in
ain_kcare8 [%vd(kcare8 vss)] [i64] seq_in
ain_kcare9 [%vd(kcare9 vss)] [i65] seq_in
ain_kcare10 [%vd(kcare10 vss)] [i66] seq_in
ain_kcare11 [%vd(kcare11 vss)] [i67] seq_in
ain_kcare12 [%vd(kcare12 vss)] [i68] seq_in
ain_kcare13 [%vd(kcare13 vss)] [i69] seq_in
ain_kcare14 [%vd(kcare14 vss)] [i70] seq_in
ain_kcare15 [%vd(kcare15 vss)] [i71] seq_in

* sequencer
aseq [i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25
+ i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49
+ i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70 i71] [o0 o1 o2
+ o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 o26 o27 o28
+ o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47 o48 o49 o50 o51 o52
+ o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 o64 o65 o66 o67 o68 o69 o70 o71 o72 o73 o74 o75 o76
+ o77 o78] seq_logic

* outputs to analog, against vss, each through 2 kOhm
aout_eval [o0] [%vd(a_eval vss)] seq_out
rout_eval a_eval eval 2k
aout_wen [o1] [%vd(a_wen vss)] seq_out
rout_wen a_wen wen 2k
aout_key_q0 [o2] [%vd(a_key_q0 vss)] seq_out
rout_key_q0 a_key_q0 key_q0 2k
aout_key_q1 [o3] [%vd(a_key_q1 vss)] seq_out
rout_key_q1 a_key_q1 key_q1 2k
aout_key_q2 [o4] [%vd(a_key_q2 vss)] seq_out
rout_key_q2 a_key_q2 key_q2 2k
aout_key_q3 [o5] [%vd(a_key_q3 vss)] seq_out
rout_key_q3 a_key_q3 key_q3 2k
aout_key_q4 [o6] [%vd(a_key_q4 vss)] seq_out
rout_key_q4 a_key_q4 key_q4 2k
aout_key_q5 [o7] [%vd(a_key_q5 vss)] seq_out
rout_key_q5 a_key_q5 key_q5 2k
aout_key_q6 [o8] [%vd(a_key_q6 vss)] seq_out
rout_key_q6 a_key_q6 key_q6 2k
aout_key_q7 [o9] [%vd(a_key_q7 vss)] seq_out
rout_key_q7 a_key_q7 key_q7 2k
aout_key_q8 [o10] [%vd(a_key_q8 vss)] seq_out
rout_key_q8 a_key_q8 key_q8 2k
aout_key_q9 [o11] [%vd(a_key_q9 vss)] seq_out
rout_key_q9 a_key_q9 key_q9 2k
aout_key_q10 [o12] [%vd(a_key_q10 vss)] seq_out
rout_key_q10 a_key_q10 key_q10 2k
aout_key_q11 [o13] [%vd(a_key_q11 vss)] seq_out
rout_key_q11 a_key_q11 key_q11 2k
aout_key_q12 [o14] [%vd(a_key_q12 vss)] seq_out
rout_key_q12 a_key_q12 key_q12 2k
aout_key_q13 [o15] [%vd(a_key_q13 vss)] seq_out
rout_key_q13 a_key_q13 key_q13 2k
aout_key_q14 [o16] [%vd(a_key_q14 vss)] seq_out
rout_key_q14 a_key_q14 key_q14 2k
aout_key_q15 [o17] [%vd(a_key_q15 vss)] seq_out
rout_key_q15 a_key_q15 key_q15 2k
aout_kcare_q0 [o18] [%vd(a_kcare_q0 vss)] seq_out
rout_kcare_q0 a_kcare_q0 kcare_q0 2k
aout_kcare_q1 [o19] [%vd(a_kcare_q1 vss)] seq_out
rout_kcare_q1 a_kcare_q1 kcare_q1 2k
aout_kcare_q2 [o20] [%vd(a_kcare_q2 vss)] seq_out
rout_kcare_q2 a_kcare_q2 kcare_q2 2k
aout_kcare_q3 [o21] [%vd(a_kcare_q3 vss)] seq_out
rout_kcare_q3 a_kcare_q3 kcare_q3 2k
aout_kcare_q4 [o22] [%vd(a_kcare_q4 vss)] seq_out
rout_kcare_q4 a_kcare_q4 kcare_q4 2k
aout_kcare_q5 [o23] [%vd(a_kcare_q5 vss)] seq_out
rout_kcare_q5 a_kcare_q5 kcare_q5 2k
aout_kcare_q6 [o24] [%vd(a_kcare_q6 vss)] seq_out
rout_kcare_q6 a_kcare_q6 kcare_q6 2k
aout_kcare_q7 [o25] [%vd(a_kcare_q7 vss)] seq_out
rout_kcare_q7 a_kcare_q7 kcare_q7 2k
aout_kcare_q8 [o26] [%vd(a_kcare_q8 vss)] seq_out
rout_kcare_q8 a_kcare_q8 kcare_q8 2k
aout_kcare_q9 [o27] [%vd(a_kcare_q9 vss)] seq_out
rout_kcare_q9 a_kcare_q9 kcare_q9 2k
aout_kcare_q10 [o28] [%vd(a_kcare_q10 vss)] seq_out
rout_kcare_q10 a_kcare_q10 kcare_q10 2k
aout_kcare_q11 [o29] [%vd(a_kcare_q11 vss)] seq_out
rout_kcare_q11 a_kcare_q11 kcare_q11 2k
aout_kcare_q12 [o30] [%vd(a_kcare_q12 vss)] seq_out
rout_kcare_q12 a_kcare_q12 kcare_q12 2k
aout_kcare_q13 [o31] [%vd(a_kcare_q13 vss)] seq_out
rout_kcare_q13 a_kcare_q13 kcare_q13 2k
aout_kcare_q14 [o32] [%vd(a_kcare_q14 vss)] seq_out
rout_kcare_q14 a_kcare_q14 kcare_q14 2k
aout_kcare_q15 [o33] [%vd(a_kcare_q15 vss)] seq_out
rout_kcare_q15 a_kcare_q15 kcare_q15 2k
aout_data_q0 [o34] [%vd(a_data_q0 vss)] seq_out
rout_data_q0 a_data_q0 data_q0 2k
aout_data_q1 [o35] [%vd(a_data_q1 vss)] seq_out
rout_data_q1 a_data_q1 data_q1 2k
aout_data_q2 [o36] [%vd(a_data_q2 vss)] seq_out
rout_data_q2 a_data_q2 data_q2 2k
aout_data_q3 [o37] [%vd(a_data_q3 vss)] seq_out
rout_data_q3 a_data_q3 data_q3 2k
aout_data_q4 [o38] [%vd(a_data_q4 vss)] seq_out
rout_data_q4 a_data_q4 data_q4 2k
aout_data_q5 [o39] [%vd(a_data_q5 vss)] seq_out
rout_data_q5 a_data_q5 data_q5 2k
aout_data_q6 [o40] [%vd(a_data_q6 vss)] seq_out
rout_data_q6 a_data_q6 data_q6 2k
aout_data_q7 [o41] [%vd(a_data_q7 vss)] seq_out
rout_data_q7 a_data_q7 data_q7 2k
aout_data_q8 [o42] [%vd(a_data_q8 vss)] seq_out
rout_data_q8 a_data_q8 data_q8 2k
aout_data_q9 [o43] [%vd(a_data_q9 vss)] seq_out
rout_data_q9 a_data_q9 data_q9 2k
aout_data_q10 [o44] [%vd(a_data_q10 vss)] seq_out
rout_data_q10 a_data_q10 data_q10 2k
aout_data_q11 [o45] [%vd(a_data_q11 vss)] seq_out
rout_data_q11 a_data_q11 data_q11 2k
aout_data_q12 [o46] [%vd(a_data_q12 vss)] seq_out
rout_data_q12 a_data_q12 data_q12 2k
aout_data_q13 [o47] [%vd(a_data_q13 vss)] seq_out
rout_data_q13 a_data_q13 data_q13 2k
aout_data_q14 [o48] [%vd(a_data_q14 vss)] seq_out
rout_data_q14 a_data_q14 data_q14 2k
aout_data_q15 [o49] [%vd(a_data_q15 vss)] seq_out
rout_data_q15 a_data_q15 data_q15 2k
aout_care_q0 [o50] [%vd(a_care_q0 vss)] seq_out
rout_care_q0 a_care_q0 care_q0 2k
aout_care_q1 [o51] [%vd(a_care_q1 vss)] seq_out
rout_care_q1 a_care_q1 care_q1 2k
aout_care_q2 [o52] [%vd(a_care_q2 vss)] seq_out
rout_care_q2 a_care_q2 care_q2 2k
aout_care_q3 [o53] [%vd(a_care_q3 vss)] seq_out
rout_care_q3 a_care_q3 care_q3 2k
aout_care_q4 [o54] [%vd(a_care_q4 vss)] seq_out
rout_care_q4 a_care_q4 care_q4 2k
aout_care_q5 [o55] [%vd(a_care_q5 vss)] seq_out
rout_care_q5 a_care_q5 care_q5 2k
aout_care_q6 [o56] [%vd(a_care_q6 vss)] seq_out
rout_care_q6 a_care_q6 care_q6 2k
aout_care_q7 [o57] [%vd(a_care_q7 vss)] seq_out
rout_care_q7 a_care_q7 care_q7 2k
aout_care_q8 [o58] [%vd(a_care_q8 vss)] seq_out
rout_care_q8 a_care_q8 care_q8 2k
aout_care_q9 [o59] [%vd(a_care_q9 vss)] seq_out
rout_care_q9 a_care_q9 care_q9 2k
aout_care_q10 [o60] [%vd(a_care_q10 vss)] seq_out
rout_care_q10 a_care_q10 care_q10 2k
aout_care_q11 [o61] [%vd(a_care_q11 vss)] seq_out
rout_care_q11 a_care_q11 care_q11 2k
aout_care_q12 [o62] [%vd(a_care_q12 vss)] seq_out
rout_care_q12 a_care_q12 care_q12 2k
aout_care_q13 [o63] [%vd(a_care_q13 vss)] seq_out
rout_care_q13 a_care_q13 care_q13 2k
aout_care_q14 [o64] [%vd(a_care_q14 vss)] seq_out
rout_care_q14 a_care_q14 care_q14 2k
aout_care_q15 [o65] [%vd(a_care_q15 vss)] seq_out
rout_care_q15 a_care_q15 care_q15 2k
aout_wl_req0 [o66] [%vd(a_wl_req0 vss)] seq_out
rout_wl_req0 a_wl_req0 wl_req0 2k
aout_wl_req1 [o67] [%vd(a_wl_req1 vss)] seq_out
rout_wl_req1 a_wl_req1 wl_req1 2k
aout_wl_req2 [o68] [%vd(a_wl_req2 vss)] seq_out
rout_wl_req2 a_wl_req2 wl_req2 2k
aout_wl_req3 [o69] [%vd(a_wl_req3 vss)] seq_out
rout_wl_req3 a_wl_req3 wl_req3 2k
aout_wl_req4 [o70] [%vd(a_wl_req4 vss)] seq_out
rout_wl_req4 a_wl_req4 wl_req4 2k
aout_wl_req5 [o71] [%vd(a_wl_req5 vss)] seq_out
rout_wl_req5 a_wl_req5 wl_req5 2k
aout_wl_req6 [o72] [%vd(a_wl_req6 vss)] seq_out
rout_wl_req6 a_wl_req6 wl_req6 2k
aout_wl_req7 [o73] [%vd(a_wl_req7 vss)] seq_out
rout_wl_req7 a_wl_req7 wl_req7 2k
aout_wake1 [o74] [%vd(a_wake1 vss)] seq_out
rout_wake1 a_wake1 wake1 2k
aout_wake2 [o75] [%vd(a_wake2 vss)] seq_out
rout_wake2 a_wake2 wake2 2k
aout_awake [o76] [%vd(a_awake vss)] seq_out
rout_awake a_awake awake 2k
aout_ready [o77] [%vd(a_ready vss)] seq_out
rout_ready a_ready ready 2k
aout_run [o78] [%vd(a_run vss)] seq_out
rout_run a_run run 2k

.ends buscam_seq_cosim
