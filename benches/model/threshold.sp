* Buscam model bench: miss threshold of slice 1 by bisection of a bench step, then a supply step

.include {{header}}
.include {{netlist}}
{{line}}
.param dvsup=0 tsup=14n
.csparam vhalf={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ml match {{sense}} az kick pre_n sl_en lat

* halvings of a 0.2 to 2.2 V step, about 48 to 530 mV of droop, the last bracket under 0.5 mV;
* probe 0 is also the reference waveform
let lo = 0.2
let hi = 2.2
let probe = 0
while probe lt {{probes}}
  let mid = (lo + hi) / 2
  alterparam vstep = $&mid
  reset
  tran 20p 17.5n 0 50p
  let latched = -1000
  meas tran latched find v(match) at=17n
  if latched < -100
    echo "model bench: the latched level of probe $&probe was not measured"
    quit 1
  end
  let vdd = v(vdd)
  let ml = v(ml)
  let match = v(match)
  let sense = v({{sense}})
  let az = v(az)
  let kick = v(kick)
  let pre_n = v(pre_n)
  let sl_en = v(sl_en)
  let lat = v(lat)
  set index = "$&probe"
  wrdata probe_$index vdd ml match sense az kick pre_n sl_en lat
  if latched lt vhalf
    let hi = mid
  else
    let lo = mid
  end
  let probe = probe + 1
end

* no bench step; the supply rises by 0.1 V at 14 ns with the line floating in evaluate
alterparam vstep = 0
alterparam dvsup = 0.1
reset
tran 20p 17.5n 0 50p
let vdd = v(vdd)
let ml = v(ml)
let match = v(match)
let sense = v({{sense}})
wrdata supply_step vdd ml match sense
echo "model bench: threshold deck done"
.endc
.end
