* Auto-zero loop gain, opened at the switch, bias kept
.include $ROOT/spice/ml_slice.sp
.csparam vdd={vdd}
Vsupp vsupp 0 {vdd}
Rsupp vsupp vddp 1
Vsupd vsupd 0 {vdd}
Rsupd vsupd vdd 1
* P-state phase lines with the slice's own switch held open
Vaz az 0 0
Vazn az_n vddp 0
Vkick kick 0 0
Vpre pre_n 0 0
Vlat lat 0 0
Vlatn lat_n vddp 0
Vawake awake 0 {vdd}
Cml ml 0 60f
XDUT ml az az_n kick pre_n lat lat_n awake match vddp vdd 0 ml_slice
Cpin match 0 10f
* the loop runs through a copy of the slice's AZ switch, same devices and sizes,
* since the slice's own switch cannot be split; keep both in step
XMRN xdut.x1.sense_out vddp brk 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP xdut.x1.sense_out 0 brk vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DC closed through the inductor, AC injected through the capacitor
Lbrk brk xdut.x1.sense 1e9
Cinj inj xdut.x1.sense 1
Vinj inj 0 dc 0 ac 1
* broken side loaded like the sense input: Cc and Ck units to AC ground,
* the sense inverter's gates, 8 um of wire
XCL1 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL2 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL3 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL4 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL5 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL6 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL7 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCL8 brk 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMGP vddp brk vddp vddp sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMGN 0 brk 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
Cwire brk 0 1.6f
.control
set num_threads=1
save brk xdut.x1.sense xdut.x1.sense_out
op
let vm = v(xdut.x1.sense)
set vmset = "$&vm"
ac dec 100 1k 1000G
let g = v(brk)/v(xdut.x1.sense)
let gmag = mag(g)
let gph = cph(g)*180/pi
let gdc = gmag[0]
let ph0 = gph[0]
meas ac fu when gmag=1 fall=1
meas ac phu find gph at=fu
let lag = abs(phu - ph0)
let pm = 180 - lag
let gdc_db = 20*log10(gdc)
let fu_mhz = fu/1e6
echo "vm_v = $vmset"
echo "loop_gain_db = $&gdc_db"
echo "unity_mhz = $&fu_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
