* Match-line slice core: precharge, auto-zeroed inverter sense amplifier, latch, output isolation
.subckt ml_slice_core ml az az_n kick pre_n lat lat_n awake match vddp vdd vss

* precharge, about 0.7 kOhm at tt and three times that at ss and -40 C: it must pull the
* ML back from the kick's lift in the three stages between the kick and the end of precharge
XMPRE ml pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* precharge turn-off compensation: the precharge channel and overlap charge lift the floating ML
* by about 25 mV as pre_n rises, which adds to the threshold, so a half-width dummy with source and
* drain on the ML draws the same charge back on the inverted edge
XMPDP pre_d pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPDN pre_d pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUM ml pre_d ml vddp sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* coupling capacitor Cc, seven units, top plates on the sense input
XCC1 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC2 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC3 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC4 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC5 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC6 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4
XCC7 sense ml sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4

* kick capacitor Ck, one unit
XCK sense plate sky130_fd_pr__cap_mim_m3_2 w=1.4 l=1.4

* non-inverting plate driver, plate rises with kick
XMKN1 kick_b kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1 kick_b kick vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN2 plate kick_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 plate kick_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* auto-zero transmission gate, closed while az is high
* At VM and cold the body effect holds even the lvt NMOS near threshold, so the
* PMOS carries the gate there; lvt keeps R_sw low at ff, where gm is largest.
XMAZN sense az sense_out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZP sense az_n sense_out vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter, lvt for trip current at ss, short L for AZ speed
XMSP sense_out sense vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSN sense_out sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* latch input stage, clocked inverter, transparent while lat is high
* clocked so that a sense output at VM in P draws no current; the NMOS pair is doubled
* because a miss pulls hit down through it
XMLP1 lp1 sense_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 hit lat_n lp1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 hit lat ln1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN1 ln1 sense_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch forward inverter
XMFP hit_b hit vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN hit_b hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch feedback, clocked inverter, holds while lat is low
XMBP1 bp1 hit_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 hit lat bp1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 hit lat_n bn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 bn1 hit_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation NAND2 on vdd, awake controlling; the PMOS pair drives the output inverter's
* 2.5 um of gate on a miss
XMIP1 iso awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIP2 iso hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 iso hit in1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 in1 awake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter on vdd, drives the macro pin
XMOP match iso vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMON match iso vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ml_slice_core
