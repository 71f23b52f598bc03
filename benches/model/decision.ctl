.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the latch is transparent: the decision level is where match turns, at the nominal and the raised supply
dc vbias {{low}} {{high}} 0.0002
let level = v(bias)
let result = v(match)
let rail = v(vdd)
wrdata decision_nominal level result rail
alterparam dsup = 0.1
reset
dc vbias {{low_raised}} {{high_raised}} 0.0002
let level = v(bias)
let result = v(match)
let rail = v(vdd)
wrdata decision_raised level result rail
echo "model bench: decision deck done"
.endc
