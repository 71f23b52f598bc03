* Slice match then single-bit miss, phase generator driven from eval
.include $ROOT/spice/ml_slice.sp
.csparam vdd={vdd}
Vsup vsup 0 {vdd}
Rsupp vsup vddp 1
Rsupd vsup vdd 1
* E in 5-10 ns (match), 15-20 ns (miss), 25-30 ns (match)
Veval eval_s 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n 3)
Reval eval_s eval 2k
Vwen wen 0 0
Vawake awake_s 0 pwl(0 0 1n 0 1.2n {vdd})
Rawake awake_s awake 50
* stored-bit gate: mismatching bit only in the second search
Vbit bit_s 0 pwl(0 0 12n 0 12.2n {vdd} 22n {vdd} 22.2n 0)
Rbit bit_s bit 50
XPG eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen
* the other seven slices and 100 um of wire on each phase line
Caz az 0 25f
Cazn az_n 0 25f
Ckick kick 0 29f
Cpre pre_n 0 32f
Clat lat 0 27f
Clatn lat_n 0 27f
Csl sl_en 0 69f
Cwl wl_en 0 36f
* stand-in search-line driver and line: 8 compare gates, 56 um
XMS1N sl_b sl_en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1P sl_b sl_en vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2N sl sl_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2P sl sl_b vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Csl_line sl 0 15f
* one compare stack, stored-bit device on the ML side
XMC1 ml bit stk 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 stk sl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 cells on the match line
Cml ml 0 60f
XDUT ml az az_n kick pre_n lat lat_n awake match vddp vdd 0 ml_slice
Cpin match 0 10f
.control
set num_threads=1
save eval match ml sl lat az kick pre_n xdut.x1.sense xdut.x1.sense_out
tran 5p 32n
let h = vdd/2
meas tran te2 when v(eval)=h rise=2
meas tran tm2 when v(match)=h fall=1
meas tran tsl2 when v(sl)=h rise=2
meas tran tml2 when v(ml)=h fall=1
let h9 = 0.9*vdd
meas tran tso2 when v(xdut.x1.sense_out)=h9 rise=1
* match held from its latch opening to the next E
meas tran tl1 when v(lat)=h rise=1
meas tran tl3 when v(lat)=h rise=3
meas tran m1min min v(match) from=7n to=15n
meas tran m3min min v(match) from=27.5n to=32n
meas tran so1max max v(xdut.x1.sense_out) from=tl1 to=10.2n
meas tran so3max max v(xdut.x1.sense_out) from=tl3 to=30.2n
meas tran ml1min min v(ml) from=5n to=10.5n
meas tran ml3min min v(ml) from=25n to=30.5n
meas tran m2max max v(match) from=21n to=25n
meas tran mlmin2 min v(ml) from=15n to=20.5n
meas tran mlend2 find v(ml) at=25n
let delay = (tm2 - te2)*1e9
let t_sl = (tsl2 - te2)*1e9
let t_ml = (tml2 - te2)*1e9
let t_so = (tso2 - te2)*1e9
let droop1 = (vdd - ml1min)*1e3
let droop3 = (vdd - ml3min)*1e3
let matches_held = (m1min gt h) + (m3min gt h) + (so1max lt h) + (so3max lt h)
let miss_latched = m2max lt h
let restore = (vdd - mlend2)*1e3
echo "miss_delay_ns = $&delay"
echo "miss_ml_min_v = $&mlmin2"
echo "precharge_restore_mv = $&restore"
echo "eval_to_sl_ns = $&t_sl"
echo "eval_to_ml_half_ns = $&t_ml"
echo "eval_to_sense_out_ns = $&t_so"
echo "match_droop_mv = $&droop1"
echo "match_after_miss_droop_mv = $&droop3"
echo "match_checks_passed = $&matches_held"
echo "miss_latched = $&miss_latched"
echo "sense_out_max_match_v = $&so1max"
.endc
.end
