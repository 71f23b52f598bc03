* Periphery header: trickle and main PMOS from vdd to vddp, gate drivers, MIM decap
.subckt header wake1 wake2 vdd vddp vss

* gate drivers on vdd, a gate sits at vdd (off) while its wake input is low
XDT1P g1 wake1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDT1N g1 wake1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* main gate driver kept weak, its 1 pF gate ramps over about 1 ns and softens the step
XDT2P g2 wake2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT2N g2 wake2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trickle, 40 um: about 3.3 mA into an empty vddp at ss, under 15 mA at ff
* L = 0.18 because the 0.15 bin leaks about 200 times more at ff and 100 C
XMT0 vddp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT1 vddp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2 vddp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3 vddp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main, 600 um: about 10 Ohm at ss
XMM0 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM1 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM2 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM3 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM4 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM5 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM6 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM7 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM8 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM9 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM10 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM11 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM12 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM13 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM14 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM15 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM16 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM17 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM18 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM19 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM20 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM21 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM22 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM23 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM24 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM25 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM26 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM27 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM28 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMM29 vddp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* decap, 7 units of 30 x 30 um, about 12.6 pF over the array
XCD0 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD6 vddp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends header
