* Phase generator edge train and word-line pulse
.csparam vdd={vdd}
Vsup vsup 0 {vdd}
Rsup vsup vddp 1
Veval eval_s 0 pulse(0 {vdd} 1n 150p 150p 5n 10n)
Reval eval_s eval 2k
Vwen wen_s 0 pulse(0 {vdd} 1n 150p 150p 5n 10n)
Rwen wen_s wen 2k
XPG eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen
* eight slices and 100 um of wire on each line
Caz az 0 28f
Cazn az_n 0 28f
Ckick kick 0 32f
Cpre pre_n 0 36f
Clat lat 0 30f
Clatn lat_n 0 30f
Csl sl_en 0 69f
Cwl wl_en 0 36f
.control
set num_threads=1
save eval wen az az_n kick pre_n sl_en lat lat_n wl_en
tran 2p 12n
let h = vdd/2
meas tran te_r when v(eval)=h rise=1
meas tran taz_r when v(az)=h fall=1
meas tran tazn_r when v(az_n)=h rise=1
meas tran tk_r when v(kick)=h rise=1
meas tran tp_r when v(pre_n)=h rise=1
meas tran ts_r when v(sl_en)=h rise=1
meas tran tl_r when v(lat)=h rise=1
meas tran tln_r when v(lat_n)=h fall=1
meas tran te_f when v(eval)=h fall=1
meas tran tl_f when v(lat)=h fall=1
meas tran tln_f when v(lat_n)=h rise=1
meas tran ts_f when v(sl_en)=h fall=1
meas tran tp_f when v(pre_n)=h fall=1
meas tran tk_f when v(kick)=h fall=1
meas tran taz_f when v(az)=h rise=1
meas tran tazn_f when v(az_n)=h fall=1
meas tran tw_r when v(wl_en)=h rise=1
meas tran tw_f when v(wl_en)=h fall=1
let azlast_r = max(taz_r, tazn_r)
let latfirst_r = min(tl_r, tln_r)
let r1 = (tk_r - azlast_r)*1e12
let r2 = (tp_r - tk_r)*1e12
let r3 = (ts_r - tp_r)*1e12
let r4 = (latfirst_r - ts_r)*1e12
let latlast_f = max(tl_f, tln_f)
let azfirst_f = min(taz_f, tazn_f)
let f1 = (ts_f - latlast_f)*1e12
let f2 = (tp_f - ts_f)*1e12
let f3 = (tk_f - tp_f)*1e12
let f4 = (azfirst_f - tk_f)*1e12
let gmin = min(min(min(r1,r2),min(r3,r4)),min(min(f1,f2),min(f3,f4)))
let sl_delay = (ts_r - te_r)*1e12
let lat_delay = (max(tl_r,tln_r) - te_r)*1e12
let az_skew = (taz_r - tazn_r)*1e12
let wl_width = (tw_f - tw_r)*1e9
let wl_end = (tw_f - te_r)*1e9
echo "gap_r1_ps = $&r1"
echo "gap_r2_ps = $&r2"
echo "gap_r3_ps = $&r3"
echo "gap_r4_ps = $&r4"
echo "gap_f1_ps = $&f1"
echo "gap_f2_ps = $&f2"
echo "gap_f3_ps = $&f3"
echo "gap_f4_ps = $&f4"
echo "gap_min_ps = $&gmin"
echo "sl_en_delay_ps = $&sl_delay"
echo "lat_delay_ps = $&lat_delay"
echo "az_skew_ps = $&az_skew"
echo "wl_width_ns = $&wl_width"
echo "wl_end_ns = $&wl_end"
.endc
.end
