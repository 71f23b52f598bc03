* Array check: write, hold and compare on the 8-word array, drivers on their real loads

.include $ROOT/spice/tcam_word.sp
.param vh={vdd/2} v1={0.1*vdd} v9={0.9*vdd}
.csparam vdd={vdd}

* supplies through 1 Ohm; search-line drivers on their own vddp feed for energy
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvddp vddp_s 0 {vdd}
Rvddp vddp_s vddp 1
Vvsl vsl_s 0 {vdd}
Rvsl vsl_s vddsl 1

* data_q and care_q, changing at the rising edge of each write cycle
Vdata0 data0_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata0 data0_s data0 50
Vcare0 care0_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare0 care0_s care0 50
Vdata1 data1_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata1 data1_s data1 50
Vcare1 care1_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare1 care1_s care1 50
Vdata2 data2_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata2 data2_s data2 50
Vcare2 care2_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare2 care2_s care2 50
Vdata3 data3_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata3 data3_s data3 50
Vcare3 care3_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare3 care3_s care3 50
Vdata4 data4_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata4 data4_s data4 50
Vcare4 care4_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare4 care4_s care4 50
Vdata5 data5_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata5 data5_s data5 50
Vcare5 care5_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare5 care5_s care5 50
Vdata6 data6_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata6 data6_s data6 50
Vcare6 care6_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare6 care6_s care6 50
Vdata7 data7_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0 82.00n 0 82.20n {vdd})
Rdata7 data7_s data7 50
Vcare7 care7_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare7 care7_s care7 50
Vdata8 data8_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata8 data8_s data8 50
Vcare8 care8_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare8 care8_s care8 50
Vdata9 data9_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata9 data9_s data9 50
Vcare9 care9_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare9 care9_s care9 50
Vdata10 data10_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata10 data10_s data10 50
Vcare10 care10_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare10 care10_s care10 50
Vdata11 data11_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata11 data11_s data11 50
Vcare11 care11_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare11 care11_s care11 50
Vdata12 data12_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata12 data12_s data12 50
Vcare12 care12_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare12 care12_s care12 50
Vdata13 data13_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata13 data13_s data13 50
Vcare13 care13_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd})
Rcare13 care13_s care13 50
Vdata14 data14_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata14 data14_s data14 50
Vcare14 care14_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd} 82.00n {vdd} 82.20n 0)
Rcare14 care14_s care14 50
Vdata15 data15_s 0 pwl(0.00n 0 12.00n 0 12.20n {vdd} 22.00n {vdd} 22.20n 0 32.00n 0 32.20n {vdd} 42.00n {vdd} 42.20n 0)
Rdata15 data15_s data15 50
Vcare15 care15_s 0 pwl(0.00n {vdd} 42.00n {vdd} 42.20n 0 52.00n 0 52.20n {vdd} 62.00n {vdd} 62.20n 0 72.00n 0 72.20n {vdd} 82.00n {vdd} 82.20n 0)
Rcare15 care15_s care15 50

* wl_req one-hot for the whole write cycle
Vreq0 req0_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 72.00n {vdd} 72.20n 0 82.00n 0 82.20n {vdd} 92.00n {vdd} 92.20n 0)
Rreq0 req0_s req0 50
Vreq1 req1_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0 72.00n 0 72.20n {vdd} 82.00n {vdd} 82.20n 0)
Rreq1 req1_s req1 50
Vreq2 req2_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq2 req2_s req2 50
Vreq3 req3_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq3 req3_s req3 50
Vreq4 req4_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq4 req4_s req4 50
Vreq5 req5_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq5 req5_s req5 50
Vreq6 req6_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq6 req6_s req6 50
Vreq7 req7_s 0 pwl(0.00n 0 2.00n 0 2.20n {vdd} 12.00n {vdd} 12.20n 0)
Rreq7 req7_s req7 50

* self-timed word-line enable: 1 ns from the falling edge, ends inside E
Vwlen wlen_s 0 pwl(0.00n 0 7.00n 0 7.20n {vdd} 8.00n {vdd} 8.20n 0 17.00n 0 17.20n {vdd} 18.00n {vdd} 18.20n 0 27.00n 0 27.20n {vdd} 28.00n {vdd} 28.20n 0 37.00n 0 37.20n {vdd} 38.00n {vdd} 38.20n 0 47.00n 0 47.20n {vdd} 48.00n {vdd} 48.20n 0 57.00n 0 57.20n {vdd} 58.00n {vdd} 58.20n 0 67.00n 0 67.20n {vdd} 68.00n {vdd} 68.20n 0 77.00n 0 77.20n {vdd} 78.00n {vdd} 78.20n 0 87.00n 0 87.20n {vdd} 88.00n {vdd} 88.20n 0)
Rwlen wlen_s wl_en 50

* key_q and kcare_q as the sequencer drives them: 2 kOhm, 150 ps edges
Vkey0 key0_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey0 key0_s key0 2k
Vkcare0 kcare0_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare0 kcare0_s kcare0 2k
Vkey1 key1_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey1 key1_s key1 2k
Vkcare1 kcare1_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare1 kcare1_s kcare1 2k
Vkey2 key2_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey2 key2_s key2 2k
Vkcare2 kcare2_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare2 kcare2_s kcare2 2k
Vkey3 key3_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 102.00n {vdd} 102.15n 0 112.00n 0 112.15n {vdd} 122.00n {vdd} 122.15n 0)
Rkey3 key3_s key3 2k
Vkcare3 kcare3_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 122.00n {vdd} 122.15n 0)
Rkcare3 kcare3_s kcare3 2k
Vkey4 key4_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey4 key4_s key4 2k
Vkcare4 kcare4_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare4 kcare4_s kcare4 2k
Vkey5 key5_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey5 key5_s key5 2k
Vkcare5 kcare5_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare5 kcare5_s kcare5 2k
Vkey6 key6_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey6 key6_s key6 2k
Vkcare6 kcare6_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare6 kcare6_s kcare6 2k
Vkey7 key7_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkey7 key7_s key7 2k
Vkcare7 kcare7_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare7 kcare7_s kcare7 2k
Vkey8 key8_s 0 pwl(0.00n 0)
Rkey8 key8_s key8 2k
Vkcare8 kcare8_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare8 kcare8_s kcare8 2k
Vkey9 key9_s 0 pwl(0.00n 0)
Rkey9 key9_s key9 2k
Vkcare9 kcare9_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare9 kcare9_s kcare9 2k
Vkey10 key10_s 0 pwl(0.00n 0 112.00n 0 112.15n {vdd} 122.00n {vdd} 122.15n 0)
Rkey10 key10_s key10 2k
Vkcare10 kcare10_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare10 kcare10_s kcare10 2k
Vkey11 key11_s 0 pwl(0.00n 0)
Rkey11 key11_s key11 2k
Vkcare11 kcare11_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare11 kcare11_s kcare11 2k
Vkey12 key12_s 0 pwl(0.00n 0)
Rkey12 key12_s key12 2k
Vkcare12 kcare12_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare12 kcare12_s kcare12 2k
Vkey13 key13_s 0 pwl(0.00n 0)
Rkey13 key13_s key13 2k
Vkcare13 kcare13_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare13 kcare13_s kcare13 2k
Vkey14 key14_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 122.00n {vdd} 122.15n 0)
Rkey14 key14_s key14 2k
Vkcare14 kcare14_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare14 kcare14_s kcare14 2k
Vkey15 key15_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 122.00n {vdd} 122.15n 0)
Rkey15 key15_s key15 2k
Vkcare15 kcare15_s 0 pwl(0.00n 0 92.00n 0 92.15n {vdd} 132.00n {vdd} 132.15n 0)
Rkcare15 kcare15_s kcare15 2k

* phases: precharge ends at the falling edge, sl_en 0.3 ns later;
* sl_en falls 50 ps after the next key arrives, to exercise the key latch
Vpre pre_s 0 pwl(0.00n 0 97.00n 0 97.20n {vdd} 102.25n {vdd} 102.45n 0 107.00n 0 107.20n {vdd} 112.25n {vdd} 112.45n 0 117.00n 0 117.20n {vdd} 122.25n {vdd} 122.45n 0 127.00n 0 127.20n {vdd} 132.25n {vdd} 132.45n 0)
Rpre pre_s pre_n 50
Vslen slen_s 0 pwl(0.00n 0 97.30n 0 97.50n {vdd} 102.05n {vdd} 102.25n 0 107.30n 0 107.50n {vdd} 112.05n {vdd} 112.25n 0 117.30n 0 117.50n {vdd} 122.05n {vdd} 122.25n 0 127.30n 0 127.50n {vdd} 132.05n {vdd} 132.25n 0)
Rslen slen_s sl_en 50

* drivers
Xwr0 data0 care0 bl0_0 bl0b_0 bl1_0 bl1b_0 vddp 0 wr_driver
Xwr1 data1 care1 bl0_1 bl0b_1 bl1_1 bl1b_1 vddp 0 wr_driver
Xwr2 data2 care2 bl0_2 bl0b_2 bl1_2 bl1b_2 vddp 0 wr_driver
Xwr3 data3 care3 bl0_3 bl0b_3 bl1_3 bl1b_3 vddp 0 wr_driver
Xwr4 data4 care4 bl0_4 bl0b_4 bl1_4 bl1b_4 vddp 0 wr_driver
Xwr5 data5 care5 bl0_5 bl0b_5 bl1_5 bl1b_5 vddp 0 wr_driver
Xwr6 data6 care6 bl0_6 bl0b_6 bl1_6 bl1b_6 vddp 0 wr_driver
Xwr7 data7 care7 bl0_7 bl0b_7 bl1_7 bl1b_7 vddp 0 wr_driver
Xwr8 data8 care8 bl0_8 bl0b_8 bl1_8 bl1b_8 vddp 0 wr_driver
Xwr9 data9 care9 bl0_9 bl0b_9 bl1_9 bl1b_9 vddp 0 wr_driver
Xwr10 data10 care10 bl0_10 bl0b_10 bl1_10 bl1b_10 vddp 0 wr_driver
Xwr11 data11 care11 bl0_11 bl0b_11 bl1_11 bl1b_11 vddp 0 wr_driver
Xwr12 data12 care12 bl0_12 bl0b_12 bl1_12 bl1b_12 vddp 0 wr_driver
Xwr13 data13 care13 bl0_13 bl0b_13 bl1_13 bl1b_13 vddp 0 wr_driver
Xwr14 data14 care14 bl0_14 bl0b_14 bl1_14 bl1b_14 vddp 0 wr_driver
Xwr15 data15 care15 bl0_15 bl0b_15 bl1_15 bl1b_15 vddp 0 wr_driver
Xsl0 key0 kcare0 sl_en sl0 slb0 vddsl 0 sl_driver
Xsl1 key1 kcare1 sl_en sl1 slb1 vddsl 0 sl_driver
Xsl2 key2 kcare2 sl_en sl2 slb2 vddsl 0 sl_driver
Xsl3 key3 kcare3 sl_en sl3 slb3 vddsl 0 sl_driver
Xsl4 key4 kcare4 sl_en sl4 slb4 vddsl 0 sl_driver
Xsl5 key5 kcare5 sl_en sl5 slb5 vddsl 0 sl_driver
Xsl6 key6 kcare6 sl_en sl6 slb6 vddsl 0 sl_driver
Xsl7 key7 kcare7 sl_en sl7 slb7 vddsl 0 sl_driver
Xsl8 key8 kcare8 sl_en sl8 slb8 vddsl 0 sl_driver
Xsl9 key9 kcare9 sl_en sl9 slb9 vddsl 0 sl_driver
Xsl10 key10 kcare10 sl_en sl10 slb10 vddsl 0 sl_driver
Xsl11 key11 kcare11 sl_en sl11 slb11 vddsl 0 sl_driver
Xsl12 key12 kcare12 sl_en sl12 slb12 vddsl 0 sl_driver
Xsl13 key13 kcare13 sl_en sl13 slb13 vddsl 0 sl_driver
Xsl14 key14 kcare14 sl_en sl14 slb14 vddsl 0 sl_driver
Xsl15 key15 kcare15 sl_en sl15 slb15 vddsl 0 sl_driver
Xwl0 req0 wl_en wl0 vdd 0 wl_driver
Xwl1 req1 wl_en wl1 vdd 0 wl_driver
Xwl2 req2 wl_en wl2 vdd 0 wl_driver
Xwl3 req3 wl_en wl3 vdd 0 wl_driver
Xwl4 req4 wl_en wl4 vdd 0 wl_driver
Xwl5 req5 wl_en wl5 vdd 0 wl_driver
Xwl6 req6 wl_en wl6 vdd 0 wl_driver
Xwl7 req7 wl_en wl7 vdd 0 wl_driver

* the other words' 7 um column segments are in their own tcam_word
Xw0 wl0 ml0 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw1 wl1 ml1 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw2 wl2 ml2 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw3 wl3 ml3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw4 wl4 ml4 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw5 wl5 ml5 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw6 wl6 ml6 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word
Xw7 wl7 ml7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 vdd 0 tcam_word

* match-line precharge, the sense slice's device stands in
XPpre0 ml0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre1 ml1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre2 ml2 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre3 ml3 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre4 ml4 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre5 ml5 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre6 ml6 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpre7 ml7 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(wl0) v(wl7) v(ml0) v(ml1) v(sl0) v(slb0) v(slb3) v(sl10) v(sl_en) v(pre_n) v(bl0_0) v(xw0.x0.d0) v(xw0.x0.d0b) v(xw0.x0.d1) v(xw0.x0.d1b) v(xw1.x0.d0) v(xw1.x0.d1) v(xw7.x0.d0) v(xw7.x0.d1) v(xw0.x15.d0) v(xw0.x15.d1) v(xw0.x3.d0) v(xw0.x10.d1) i(Vvsl)
tran 5p 134.0n

* write times, word 0 column 0: word line at half rail to the rising node at 90 %
meas tran tw_one_d0 trig v(wl0) val=vh rise=1 td=16.50n targ v(xw0.x0.d0) val=v9 rise=1 td=16.50n
let tw_one_d0_ps = tw_one_d0 * 1e12
echo "write_one_d0_ps = $&tw_one_d0_ps"
meas tran tw_one_d1 trig v(wl0) val=vh rise=1 td=16.50n targ v(xw0.x0.d1b) val=v9 rise=1 td=16.50n
let tw_one_d1_ps = tw_one_d1 * 1e12
echo "write_one_d1_ps = $&tw_one_d1_ps"
meas tran tw_zero_d0 trig v(wl0) val=vh rise=1 td=26.50n targ v(xw0.x0.d0b) val=v9 rise=1 td=26.50n
let tw_zero_d0_ps = tw_zero_d0 * 1e12
echo "write_zero_d0_ps = $&tw_zero_d0_ps"
meas tran tw_zero_d1 trig v(wl0) val=vh rise=1 td=26.50n targ v(xw0.x0.d1) val=v9 rise=1 td=26.50n
let tw_zero_d1_ps = tw_zero_d1 * 1e12
echo "write_zero_d1_ps = $&tw_zero_d1_ps"
meas tran tw_x_d0 trig v(wl0) val=vh rise=1 td=46.50n targ v(xw0.x0.d0b) val=v9 rise=1 td=46.50n
let tw_x_d0_ps = tw_x_d0 * 1e12
echo "write_x_d0_ps = $&tw_x_d0_ps"
meas tran tw_zero_x_d1 trig v(wl0) val=vh rise=1 td=56.50n targ v(xw0.x0.d1) val=v9 rise=1 td=56.50n
let tw_zero_x_d1_ps = tw_zero_x_d1 * 1e12
echo "write_zero_x_d1_ps = $&tw_zero_x_d1_ps"
meas tran tw_x_d1 trig v(wl0) val=vh rise=1 td=66.50n targ v(xw0.x0.d1b) val=v9 rise=1 td=66.50n
let tw_x_d1_ps = tw_x_d1 * 1e12
echo "write_x_d1_ps = $&tw_x_d1_ps"
let tw_all = vecmax(tw_one_d0) 
let tw_all = tw_all > tw_one_d1 ? tw_all : tw_one_d1
let tw_all = tw_all > tw_zero_d0 ? tw_all : tw_zero_d0
let tw_all = tw_all > tw_zero_d1 ? tw_all : tw_zero_d1
let tw_all = tw_all > tw_x_d0 ? tw_all : tw_x_d0
let tw_all = tw_all > tw_zero_x_d1 ? tw_all : tw_zero_x_d1
let tw_all = tw_all > tw_x_d1 ? tw_all : tw_x_d1
let write_ps = tw_all * 1e12
echo "write_ps = $&write_ps"

* stored states after the writes and searches
meas tran w0c0_d0 find v(xw0.x0.d0) at=133.5n
meas tran w0c0_d1 find v(xw0.x0.d1) at=133.5n
meas tran w0c3_d0 find v(xw0.x3.d0) at=133.5n
meas tran w0c10_d1 find v(xw0.x10.d1) at=133.5n
meas tran w0c15_d0 find v(xw0.x15.d0) at=133.5n
meas tran w0c15_d1 find v(xw0.x15.d1) at=133.5n
meas tran w1c0_d0 find v(xw1.x0.d0) at=133.5n
meas tran w1c0_d1 find v(xw1.x0.d1) at=133.5n
meas tran w7c0_d0 find v(xw7.x0.d0) at=133.5n
meas tran w7c0_d1 find v(xw7.x0.d1) at=133.5n
meas tran w0c0_x_d0 find v(xw0.x0.d0) at=71.5n
meas tran w0c0_x_d1 find v(xw0.x0.d1) at=71.5n
let state_errors = 0
let state_errors = state_errors + (w0c0_d0 < v9)
let state_errors = state_errors + (w0c0_d1 > v1)
let state_errors = state_errors + (w0c3_d0 < v9)
let state_errors = state_errors + (w0c10_d1 < v9)
let state_errors = state_errors + (w0c15_d0 > v1)
let state_errors = state_errors + (w0c15_d1 > v1)
let state_errors = state_errors + (w1c0_d0 > v1)
let state_errors = state_errors + (w1c0_d1 < v9)
let state_errors = state_errors + (w7c0_d0 > v1)
let state_errors = state_errors + (w7c0_d1 < v9)
let state_errors = state_errors + (w0c0_x_d0 > v1)
let state_errors = state_errors + (w0c0_x_d1 > v1)
echo "state_errors = $&state_errors"

* word-line edge at the word, first single-word write
meas tran wl_rise trig v(wl0) val=v1 rise=1 td=12.0n targ v(wl0) val=v9 rise=1 td=12.0n
meas tran wl_fall trig v(wl0) val=v9 fall=1 td=12.0n targ v(wl0) val=v1 fall=1 td=12.0n
let wl_rise_ps = wl_rise * 1e12
let wl_fall_ps = wl_fall * 1e12
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"

* search-line edges, match search
meas tran sl_rise trig v(sl0) val=v1 rise=1 td=97.0n targ v(sl0) val=v9 rise=1 td=97.0n
meas tran sl_fall trig v(sl0) val=v9 fall=1 td=97.0n targ v(sl0) val=v1 fall=1 td=97.0n
meas tran sl_delay trig v(sl_en) val=vh rise=1 td=97.0n targ v(sl0) val=vh rise=1 td=97.0n
let sl_rise_ps = sl_rise * 1e12
echo "sl_rise_ps = $&sl_rise_ps"
let sl_fall_ps = sl_fall * 1e12
echo "sl_fall_ps = $&sl_fall_ps"
let sl_delay_ps = sl_delay * 1e12
echo "sl_delay_ps = $&sl_delay_ps"

* matched droop, ML floating for 5 ns from the end of precharge
meas tran ml_match_start find v(ml0) at=97.30n
meas tran ml_match_end find v(ml0) at=102.00n
let droop_match_mv = (vdd - ml_match_end) * 1000
echo "droop_match_mv = $&droop_match_mv"
meas tran ml_miss_a_start find v(ml0) at=107.30n
meas tran ml_miss_a_end find v(ml0) at=112.00n
let droop_miss_a_mv = (vdd - ml_miss_a_end) * 1000
echo "droop_miss_a_mv = $&droop_miss_a_mv"
meas tran ml_miss_b_start find v(ml0) at=117.30n
meas tran ml_miss_b_end find v(ml0) at=122.00n
let droop_miss_b_mv = (vdd - ml_miss_b_end) * 1000
echo "droop_miss_b_mv = $&droop_miss_b_mv"
meas tran ml_masked_start find v(ml0) at=127.30n
meas tran ml_masked_end find v(ml0) at=132.00n
let droop_masked_mv = (vdd - ml_masked_end) * 1000
echo "droop_masked_mv = $&droop_masked_mv"
let droop_mv = droop_match_mv > droop_masked_mv ? droop_match_mv : droop_masked_mv
echo "droop_mv = $&droop_mv"

* single-bit miss: search line at half rail to the ML 230 mV down and at 1.3 V
let v230 = vdd - 0.23
meas tran t230_miss_a trig v(slb3) val=vh rise=1 td=107.0n targ v(ml0) val=v230 fall=1 td=107.0n
meas tran t13_miss_a trig v(slb3) val=vh rise=1 td=107.0n targ v(ml0) val=1.3 fall=1 td=107.0n
let t230_miss_a_ps = t230_miss_a * 1e12
let t13_miss_a_ps = t13_miss_a * 1e12
echo "miss230_miss_a_ps = $&t230_miss_a_ps"
echo "miss13_miss_a_ps = $&t13_miss_a_ps"
meas tran t230_miss_b trig v(sl10) val=vh rise=1 td=117.0n targ v(ml0) val=v230 fall=1 td=117.0n
meas tran t13_miss_b trig v(sl10) val=vh rise=1 td=117.0n targ v(ml0) val=1.3 fall=1 td=117.0n
let t230_miss_b_ps = t230_miss_b * 1e12
let t13_miss_b_ps = t13_miss_b * 1e12
echo "miss230_miss_b_ps = $&t230_miss_b_ps"
echo "miss13_miss_b_ps = $&t13_miss_b_ps"

* search-line drivers' energy over one search cycle, all 32 lines
meas tran q_sl integ i(Vvsl) from=102.0n to=112.0n
let sl_energy_pj = -q_sl * vdd * 1e12
echo "sl_energy_pj = $&sl_energy_pj"
.endc
.end
