* Buscam model bench: slice 1's decision level as the latch closes, by bisection on its held sense input

.include {{header}}
.include {{netlist}}
{{line}}
.param vtest={{high}}
.csparam vhalf={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ml match {{sense}} lat

* the input is held above the decision level through the kick, stepped to vtest at 13 ns and let go
* just before the latch closes; end points first, then bisection
let lo = {{low}}
let hi = {{high}}
let probe = 0
while probe lt {{probes}}
  let mid = (lo + hi) / 2
  if probe = 0
    let mid = lo
  end
  if probe = 1
    let mid = hi
  end
  alterparam vtest = $&mid
  reset
  tran 20p 17.5n 0 50p
  let latched = -1000
  meas tran latched find v(match) at=17n
  if latched < -100
    echo "model bench: the latched level of decision probe $&probe was not measured"
    quit 1
  end
  let vdd = v(vdd)
  let match = v(match)
  let sense = v({{sense}})
  let lat = v(lat)
  set index = "$&probe"
  wrdata close_$index vdd match sense lat
  if probe gt 1
    if latched lt vhalf
      let lo = mid
    else
      let hi = mid
    end
  end
  let probe = probe + 1
end
echo "model bench: close deck done"
.endc
.end
