* Buscam analog macro, typed out by scripts/gen_buscam_core.py; edit the script, not this file

.subckt buscam_core clk_in sleep run clk eval wen key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6
+ key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 kcare_q0 kcare_q1 kcare_q2
+ kcare_q3 kcare_q4 kcare_q5 kcare_q6 kcare_q7 kcare_q8 kcare_q9 kcare_q10 kcare_q11 kcare_q12
+ kcare_q13 kcare_q14 kcare_q15 data_q0 data_q1 data_q2 data_q3 data_q4 data_q5 data_q6 data_q7
+ data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15 care_q0 care_q1 care_q2
+ care_q3 care_q4 care_q5 care_q6 care_q7 care_q8 care_q9 care_q10 care_q11 care_q12 care_q13
+ care_q14 care_q15 wl_req0 wl_req1 wl_req2 wl_req3 wl_req4 wl_req5 wl_req6 wl_req7 wake1 wake2
+ awake match0 match1 match2 match3 match4 match5 match6 match7 vdd vss

* clock and power
Xclk clk_in sleep run clk vdd vss clk_buf
Xheader wake1 wake2 vdd vddp vss header
Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp vss phase_gen

* column drivers
Xsl0 key_q0 kcare_q0 sl_en sl_0 slb_0 vddp vss sl_driver
Xsl1 key_q1 kcare_q1 sl_en sl_1 slb_1 vddp vss sl_driver
Xsl2 key_q2 kcare_q2 sl_en sl_2 slb_2 vddp vss sl_driver
Xsl3 key_q3 kcare_q3 sl_en sl_3 slb_3 vddp vss sl_driver
Xsl4 key_q4 kcare_q4 sl_en sl_4 slb_4 vddp vss sl_driver
Xsl5 key_q5 kcare_q5 sl_en sl_5 slb_5 vddp vss sl_driver
Xsl6 key_q6 kcare_q6 sl_en sl_6 slb_6 vddp vss sl_driver
Xsl7 key_q7 kcare_q7 sl_en sl_7 slb_7 vddp vss sl_driver
Xsl8 key_q8 kcare_q8 sl_en sl_8 slb_8 vddp vss sl_driver
Xsl9 key_q9 kcare_q9 sl_en sl_9 slb_9 vddp vss sl_driver
Xsl10 key_q10 kcare_q10 sl_en sl_10 slb_10 vddp vss sl_driver
Xsl11 key_q11 kcare_q11 sl_en sl_11 slb_11 vddp vss sl_driver
Xsl12 key_q12 kcare_q12 sl_en sl_12 slb_12 vddp vss sl_driver
Xsl13 key_q13 kcare_q13 sl_en sl_13 slb_13 vddp vss sl_driver
Xsl14 key_q14 kcare_q14 sl_en sl_14 slb_14 vddp vss sl_driver
Xsl15 key_q15 kcare_q15 sl_en sl_15 slb_15 vddp vss sl_driver
Xwr0 data_q0 care_q0 bl0_0 bl0b_0 bl1_0 bl1b_0 vddp vss wr_driver
Xwr1 data_q1 care_q1 bl0_1 bl0b_1 bl1_1 bl1b_1 vddp vss wr_driver
Xwr2 data_q2 care_q2 bl0_2 bl0b_2 bl1_2 bl1b_2 vddp vss wr_driver
Xwr3 data_q3 care_q3 bl0_3 bl0b_3 bl1_3 bl1b_3 vddp vss wr_driver
Xwr4 data_q4 care_q4 bl0_4 bl0b_4 bl1_4 bl1b_4 vddp vss wr_driver
Xwr5 data_q5 care_q5 bl0_5 bl0b_5 bl1_5 bl1b_5 vddp vss wr_driver
Xwr6 data_q6 care_q6 bl0_6 bl0b_6 bl1_6 bl1b_6 vddp vss wr_driver
Xwr7 data_q7 care_q7 bl0_7 bl0b_7 bl1_7 bl1b_7 vddp vss wr_driver
Xwr8 data_q8 care_q8 bl0_8 bl0b_8 bl1_8 bl1b_8 vddp vss wr_driver
Xwr9 data_q9 care_q9 bl0_9 bl0b_9 bl1_9 bl1b_9 vddp vss wr_driver
Xwr10 data_q10 care_q10 bl0_10 bl0b_10 bl1_10 bl1b_10 vddp vss wr_driver
Xwr11 data_q11 care_q11 bl0_11 bl0b_11 bl1_11 bl1b_11 vddp vss wr_driver
Xwr12 data_q12 care_q12 bl0_12 bl0b_12 bl1_12 bl1b_12 vddp vss wr_driver
Xwr13 data_q13 care_q13 bl0_13 bl0b_13 bl1_13 bl1b_13 vddp vss wr_driver
Xwr14 data_q14 care_q14 bl0_14 bl0b_14 bl1_14 bl1b_14 vddp vss wr_driver
Xwr15 data_q15 care_q15 bl0_15 bl0b_15 bl1_15 bl1b_15 vddp vss wr_driver

* words
Xwl0 wl_req0 wl_en wl0 vdd vss wl_driver
Xwl1 wl_req1 wl_en wl1 vdd vss wl_driver
Xwl2 wl_req2 wl_en wl2 vdd vss wl_driver
Xwl3 wl_req3 wl_en wl3 vdd vss wl_driver
Xwl4 wl_req4 wl_en wl4 vdd vss wl_driver
Xwl5 wl_req5 wl_en wl5 vdd vss wl_driver
Xwl6 wl_req6 wl_en wl6 vdd vss wl_driver
Xwl7 wl_req7 wl_en wl7 vdd vss wl_driver
Xword0 wl0 ml0 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword1 wl1 ml1 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword2 wl2 ml2 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword3 wl3 ml3 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword4 wl4 ml4 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword5 wl5 ml5 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword6 wl6 ml6 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word
Xword7 wl7 ml7 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14
+ slb_15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13
+ bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10
+ bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6
+ bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd vss tcam_word

* match-line slices: words 0 to 3 on the drawn block, the rest on the schematic slice
Xdrawn ml0 ml1 ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match1 match2 match3 vddp vdd vss ml_slice4
Xslice4 ml4 az az_n kick pre_n lat lat_n awake match4 vddp vdd vss ml_slice
Xslice5 ml5 az az_n kick pre_n lat lat_n awake match5 vddp vdd vss ml_slice
Xslice6 ml6 az az_n kick pre_n lat lat_n awake match6 vddp vdd vss ml_slice
Xslice7 ml7 az az_n kick pre_n lat lat_n awake match7 vddp vdd vss ml_slice

* phase-line wire loads
Cw_az az vss 20f
Cw_az_n az_n vss 20f
Cw_kick kick vss 20f
Cw_pre_n pre_n vss 20f
Cw_lat lat vss 20f
Cw_lat_n lat_n vss 20f
Cw_sl_en sl_en vss 20f
Cw_wl_en wl_en vss 20f

.ends buscam_core
