.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let sense = v({{sense}})
let out = v({{sense_out}})
echo "sense_op = $&sense"
echo "out_op = $&out"
noise v({{sense_out}}) vml dec 20 1e5 1e11
setplot noise1
wrdata noise_spectrum onoise_spectrum inoise_spectrum
echo "model bench: noise deck done"
.endc
