* Buscam model bench: charges into slice 1's sense input held at its auto-zero level

.include {{header}}
.include {{netlist}}
{{line}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd ml match {{sense}} {{plate}} az kick pre_n lat vhold#branch
alterparam rml = 1
alterparam dvml = 0.1
alterparam tml = 15n
alterparam tfall = 38n
reset
tran 10p 37n 0 20p
let vdd = v(vdd)
let ml = v(ml)
let match = v(match)
let sense = v({{sense}})
let az = v(az)
let kick = v(kick)
let plate = v({{plate}})
let pre_n = v(pre_n)
let lat = v(lat)
let charge_current = vhold#branch
wrdata held vdd ml match sense plate az kick pre_n lat charge_current
echo "model bench: charge deck done"
.endc
.end
