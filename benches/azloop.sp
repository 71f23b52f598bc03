* Auto-zero loop gain of slice 0 in ml_slice4, opened at the switch by a Tian probe, bias kept
.include $ROOT/spice/ml_slice4.sp
.csparam vdd={vdd}
Vsupp vsupp 0 {vdd}
Rsupp vsupp vddp 1
Vsupd vsupd 0 {vdd}
Rsupd vsupd vdd 1

* P-state phase lines with the block's own switches held open
Vaz az 0 0
Vazn az_n vddp 0
Vkick kick 0 0
Vpre pre_n 0 0
Vlat lat 0 0
Vlatn lat_n vddp 0
Vawake awake 0 {vdd}
Cml0 ml0 0 60f
Cml1 ml1 0 60f
Cml2 ml2 0 60f
Cml3 ml3 0 60f
XDUT ml0 ml1 ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match1 match2 match3 vddp vdd 0 ml_slice4
Cpin0 match0 0 10f
Cpin1 match1 0 10f
Cpin2 match2 0 10f
Cpin3 match3 0 10f

* every loop runs through a copy of the slice's AZ switch, same devices and sizes,
* since the slice's own switch cannot be split; keep both in step. The open
* switch stays on both nodes, about 0.5 fF more on each than in AZ.
* slice 0: the copy ends at the probe
XMRN0 xdut.x0.sense_out vddp brk 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP0 xdut.x0.sense_out 0 brk vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slices 1 to 3: the copy closes the loop, so they sit at their trip points beside slice 0
XMRN1 xdut.x1.sense_out vddp xdut.x1.sense 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 xdut.x1.sense_out 0 xdut.x1.sense vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 xdut.x2.sense_out vddp xdut.x2.sense 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP2 xdut.x2.sense_out 0 xdut.x2.sense vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN3 xdut.x3.sense_out vddp xdut.x3.sense 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP3 xdut.x3.sense_out 0 xdut.x3.sense vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tian probe between the copy and the sense input
* The sense input keeps its own loads (Cc to the ML, Ck to the plate driver,
* the inverter with its Miller path, the extracted wiring), so no load copy is needed.
Vprobe xdut.x0.sense brk dc 0 ac 1
Iprobe 0 brk dc 0 ac 0

.control
set num_threads=1
save brk xdut.x0.sense vprobe#branch
op
let vm = v(xdut.x0.sense)
set vmset = "$&vm"

* voltage injection
ac dec 100 1k 1000G
let tv = -v(brk)/v(xdut.x0.sense)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1k 1000G
let iforward = -vprobe#branch
let ti = (1 - iforward)/iforward

* loop gain from both
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gmag = mag(t)
let gph = cph(t)*180/pi
let gdc = gmag[0]
let ph0 = gph[0]
meas ac fu when gmag=1 fall=1
meas ac phu find gph at=fu
let pm = 180 + phu - ph0
let gdc_db = 20*log10(gdc)
let fu_mhz = fu/1e6
echo "vm_v = $vmset"
echo "loop_gain_db = $&gdc_db"
echo "unity_mhz = $&fu_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
