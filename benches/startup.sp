* Sense amplifier start-up of slice 0 in ml_slice4: sense inputs from either rail through one AZ phase
.include $ROOT/spice/ml_slice4.sp
.param vinit=0 taz=5n
.csparam vdd={vdd}
Vsupp vsupp 0 {vdd}
Rsupp vsupp vddp 1
Vsupd vsupd 0 {vdd}
Rsupd vsupd vdd 1
* P-state phase lines; AZ closes at 0.5 ns and opens taz later
Vaz az_s 0 pwl(0 0 0.5n 0 0.7n {vdd} {0.5n+taz} {vdd} {0.7n+taz} 0)
Vazn azn_s 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0 {0.5n+taz} 0 {0.7n+taz} {vdd})
Raz az_s az 50
Razn azn_s az_n 50
Vkick kick 0 0
Vpre pre_n 0 0
Vlat lat 0 0
Vlatn latn_s 0 {vdd}
Rlatn latn_s lat_n 50
Vawake awake_s 0 {vdd}
Rawake awake_s awake 50
Cml0 ml0 0 60f
Cml1 ml1 0 60f
Cml2 ml2 0 60f
Cml3 ml3 0 60f
XDUT ml0 ml1 ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match1 match2 match3 vddp vdd 0 ml_slice4
Cpin0 match0 0 10f
Cpin1 match1 0 10f
Cpin2 match2 0 10f
Cpin3 match3 0 10f
* every sense input forced to vinit in the operating point, released at t = 0
.ic v(xdut.x0.sense)={vinit} v(xdut.x1.sense)={vinit} v(xdut.x2.sense)={vinit} v(xdut.x3.sense)={vinit}
.control
set num_threads=1
save xdut.x0.sense vsupp#branch
* settled level from a long AZ phase; the trip current per slice is a quarter of the supply
alterparam vinit=0
alterparam taz=60n
reset
tran 10p 55n
meas tran vsettled find v(xdut.x0.sense) at=50n
meas tran isup find i(vsupp) at=50n
let trip = -isup*1e6/4
set vsettled = "$&vsettled"
set trip = "$&trip"
* one AZ phase of 5 ns from each rail
alterparam taz=5n
alterparam vinit=0
reset
tran 10p 5.6n
meas tran vlow find v(xdut.x0.sense) at=5.5n
meas tran vlow0 find v(xdut.x0.sense) at=0.4n
set vlow = "$&vlow"
set vlow0 = "$&vlow0"
let vv = vdd
alterparam vinit=$&vv
reset
tran 10p 5.6n
meas tran vhigh find v(xdut.x0.sense) at=5.5n
meas tran vhigh0 find v(xdut.x0.sense) at=0.4n
let vs = $vsettled
let vl = $vlow
let rlow = abs(vl - vs)*1e3
let rhigh = abs(vhigh - vs)*1e3
let vl0 = $vlow0
let trip = $trip
let residual = rlow
if rhigh gt rlow
  let residual = rhigh
end
echo "start_low_v = $&vl0"
echo "start_high_v = $&vhigh0"
echo "settled_v = $&vs"
echo "residual_low_mv = $&rlow"
echo "residual_high_mv = $&rhigh"
echo "residual_mv = $&residual"
echo "trip_ua = $&trip"
.endc
.end
