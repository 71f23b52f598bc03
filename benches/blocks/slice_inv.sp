* sense inverter trip point sweep
.param wnx=0.42 lnx=0.5 wpx=0.42 lpx=0.5
Vdd vddp 0 {vdd}
XMP out in vddp vddp sky130_fd_pr__pfet_01v8_lvt w={wpx} l={lpx} ad={wpx*0.29} as={wpx*0.29} pd={2*(wpx+0.29)} ps={2*(wpx+0.29)}
XMN out in 0 0 sky130_fd_pr__nfet_01v8_lvt w={wnx} l={lnx} ad={wnx*0.29} as={wnx*0.29} pd={2*(wnx+0.29)} ps={2*(wnx+0.29)}
Rfb out in 1
.control
set num_threads=1
foreach sz 0.35 0.5 0.8 1.0 1.5
alterparam lnx=$sz
alterparam lpx=$sz
reset
op
let itrip = -i(vdd)*1e6
echo "l = $sz itrip_ua = $&itrip vm = $&v(in)"
end
.endc
.end
