* Buscam miss threshold: a bench step on one loaded match line after a full-miss cycle, searched to a bracket under 1 mV

.include $ROOT/spice/tcam_word.sp

.param vstep=1.2
.csparam vhalf={vdd/2}

* supply through 1 Ohm
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* header on and output released from the start
Vwake wake_src 0 {vdd}
Rwake1 wake_src wake1 2k
Rwake2 wake_src wake2 2k
Rawake wake_src awake 2k
Vwl_req wl_req_src 0 0
Rwl_req wl_req_src wl_req 2k

* eval as the sequencer drives it, 2 kOhm and 150 ps edges: a full miss, then the probe
Veval eval_src 0 pwl(0 0 1n 0 1.15n {vdd} 6n {vdd} 6.15n 0 11n 0 11.15n {vdd} 16n {vdd} 16.15n 0)
Reval eval_src eval 2k
Vwen wen_src 0 0
Rwen wen_src wen 2k

* search lines from the bench: slb of every column rises after precharge ends in the first
* evaluate phase, so all 16 stacks discharge the line (key 0 against stored ones), and every
* line stays low in the probe; each through 1 kOhm with 150 ps edges, like a driver's output
Vslb slb_src 0 pwl(0 0 2.6n 0 2.75n {vdd} 6.2n {vdd} 6.35n 0)
Vsl sl_src 0 0
Rsl0 sl_src sl0 1k
Rslb0 slb_src slb0 1k
Rsl1 sl_src sl1 1k
Rslb1 slb_src slb1 1k
Rsl2 sl_src sl2 1k
Rslb2 slb_src slb2 1k
Rsl3 sl_src sl3 1k
Rslb3 slb_src slb3 1k
Rsl4 sl_src sl4 1k
Rslb4 slb_src slb4 1k
Rsl5 sl_src sl5 1k
Rslb5 slb_src slb5 1k
Rsl6 sl_src sl6 1k
Rslb6 slb_src slb6 1k
Rsl7 sl_src sl7 1k
Rslb7 slb_src slb7 1k
Rsl8 sl_src sl8 1k
Rslb8 slb_src slb8 1k
Rsl9 sl_src sl9 1k
Rslb9 slb_src slb9 1k
Rsl10 sl_src sl10 1k
Rslb10 slb_src slb10 1k
Rsl11 sl_src sl11 1k
Rslb11 slb_src slb11 1k
Rsl12 sl_src sl12 1k
Rslb12 slb_src slb12 1k
Rsl13 sl_src sl13 1k
Rslb13 slb_src slb13 1k
Rsl14 sl_src sl14 1k
Rslb14 slb_src slb14 1k
Rsl15 sl_src sl15 1k
Rslb15 slb_src slb15 1k

* periphery
Xheader wake1 wake2 vdd vddp 0 header
Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen
Xwl wl_req wl_en wl vdd 0 wl_driver

* the word; its word line stays low, so its bitlines are tied to vddp
Xword wl ml sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2
+ slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vddp vdd 0 tcam_word

* the drawn block, the tested word on slice 1, an inner slice; the other three slices carry a
* word's match-line load (34 fF, plain-ngspice AC run of tcam_word at tt) and the output pin load
Xdrawn ml0 ml ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match match2 match3 vddp vdd 0 ml_slice4
Cword_ml0 ml0 0 34f
Cword_ml2 ml2 0 34f
Cword_ml3 ml3 0 34f
Cmatch0 match0 0 10f
Cmatch match 0 10f
Cmatch2 match2 0 10f
Cmatch3 match3 0 10f

* the other seven words on every search line
Cload_sl0 sl0 0 15f
Cload_slb0 slb0 0 15f
Cload_sl1 sl1 0 15f
Cload_slb1 slb1 0 15f
Cload_sl2 sl2 0 15f
Cload_slb2 slb2 0 15f
Cload_sl3 sl3 0 15f
Cload_slb3 slb3 0 15f
Cload_sl4 sl4 0 15f
Cload_slb4 slb4 0 15f
Cload_sl5 sl5 0 15f
Cload_slb5 slb5 0 15f
Cload_sl6 sl6 0 15f
Cload_slb6 slb6 0 15f
Cload_sl7 sl7 0 15f
Cload_slb7 slb7 0 15f
Cload_sl8 sl8 0 15f
Cload_slb8 slb8 0 15f
Cload_sl9 sl9 0 15f
Cload_slb9 slb9 0 15f
Cload_sl10 sl10 0 15f
Cload_slb10 slb10 0 15f
Cload_sl11 sl11 0 15f
Cload_slb11 slb11 0 15f
Cload_sl12 sl12 0 15f
Cload_slb12 slb12 0 15f
Cload_sl13 sl13 0 15f
Cload_slb13 slb13 0 15f
Cload_sl14 sl14 0 15f
Cload_slb14 slb14 0 15f
Cload_sl15 sl15 0 15f
Cload_slb15 slb15 0 15f
* the four schematic slices and seven other word-line drivers, and the wire, on every phase line
Cload_az az 0 23.4f
Cload_az_n az_n 0 23.4f
Cload_kick kick 0 28.0f
Cload_pre_n pre_n 0 46.3f
Cload_lat lat 0 26.3f
Cload_lat_n lat_n 0 26.3f
Cload_wl_en wl_en 0 41.0f
* the 16 search-line drivers' enable inputs and the wire on sl_en
Cload_sl_en sl_en 0 150f

* stored 1 in every column, forced in the operating point
.ic v(xword.x0.d0)={vdd} v(xword.x0.d0b)=0 v(xword.x0.d1)=0 v(xword.x0.d1b)={vdd}
+ v(xword.x1.d0)={vdd} v(xword.x1.d0b)=0 v(xword.x1.d1)=0 v(xword.x1.d1b)={vdd} v(xword.x2.d0)={vdd}
+ v(xword.x2.d0b)=0 v(xword.x2.d1)=0 v(xword.x2.d1b)={vdd} v(xword.x3.d0)={vdd} v(xword.x3.d0b)=0
+ v(xword.x3.d1)=0 v(xword.x3.d1b)={vdd} v(xword.x4.d0)={vdd} v(xword.x4.d0b)=0 v(xword.x4.d1)=0
+ v(xword.x4.d1b)={vdd} v(xword.x5.d0)={vdd} v(xword.x5.d0b)=0 v(xword.x5.d1)=0
+ v(xword.x5.d1b)={vdd} v(xword.x6.d0)={vdd} v(xword.x6.d0b)=0 v(xword.x6.d1)=0
+ v(xword.x6.d1b)={vdd} v(xword.x7.d0)={vdd} v(xword.x7.d0b)=0 v(xword.x7.d1)=0
+ v(xword.x7.d1b)={vdd} v(xword.x8.d0)={vdd} v(xword.x8.d0b)=0 v(xword.x8.d1)=0
+ v(xword.x8.d1b)={vdd} v(xword.x9.d0)={vdd} v(xword.x9.d0b)=0 v(xword.x9.d1)=0
+ v(xword.x9.d1b)={vdd} v(xword.x10.d0)={vdd} v(xword.x10.d0b)=0 v(xword.x10.d1)=0
+ v(xword.x10.d1b)={vdd} v(xword.x11.d0)={vdd} v(xword.x11.d0b)=0 v(xword.x11.d1)=0
+ v(xword.x11.d1b)={vdd} v(xword.x12.d0)={vdd} v(xword.x12.d0b)=0 v(xword.x12.d1)=0
+ v(xword.x12.d1b)={vdd} v(xword.x13.d0)={vdd} v(xword.x13.d0b)=0 v(xword.x13.d1)=0
+ v(xword.x13.d1b)={vdd} v(xword.x14.d0)={vdd} v(xword.x14.d0b)=0 v(xword.x14.d1)=0
+ v(xword.x14.d1b)={vdd} v(xword.x15.d0)={vdd} v(xword.x15.d0b)=0 v(xword.x15.d1)=0
+ v(xword.x15.d1b)={vdd}

* bench step: 20 fF from a source that falls by vstep at 13 ns, after the kick and the end of
* precharge at every corner, and well before the latch closes
Vstep step_src 0 pwl(0 0 13n 0 13.1n {-vstep})
Cstep step_src ml 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ml match xdrawn.x1.sense xword.x0.d0 xword.x15.d1

* The first probe sits in the middle of 0.6 to 1.53 V of step, 139 to 376 mV of droop at 0.231 to
* 0.246 V/V over the corners, so the row's whole 150 to 350 mV window. Its sense input 0.3 ns after
* the step is linear in droop (0.69 mV a mV at tt, 0.72 at ss, within 0.1 mV over the range), and a
* miss is latched where that level lies 12 mV below (ss) to 1 mV above (tt) the auto-zero level.
* So the first probe places a window of 21 mV of droop, 3.5 below and 17.5 above the droop that
* takes the sense input to its auto-zero level, and the next five probes halve it to under 0.9 mV.
* A window that misses the threshold is found when its unprobed end is probed, and the halving then
* goes on over the rest of 0.6 to 1.53 V. Both ends of the last bracket are probes.
let lo = 0.6
let hi = 1.53
let lo_probed = 0
let hi_probed = 0
let next = (lo + hi) / 2
let probe = 0
let searching = 1
let forced_errors = 0
while searching gt 0
  alterparam vstep = $&next
  reset
  tran 20p 17.5n 0 50p
  let latched = -1000
  let sense_az = -1000
  let sense_step = -1000
  let ml_before = -1000
  let ml_low = -1000
  let held_high = -1000
  let held_low = -1000
  meas tran latched find v(match) at=17n
  meas tran sense_az find v(xdrawn.x1.sense) at=10.9n
  meas tran sense_step find v(xdrawn.x1.sense) at=13.3n
  meas tran ml_before avg v(ml) from=12.7n to=12.95n
  meas tran ml_low min v(ml) from=13n to=16n
  meas tran held_high find v(xword.x0.d0) at=11n
  meas tran held_low find v(xword.x15.d1) at=11n
  if latched < -100
    echo "threshold bench: the latched level of probe $&probe was not measured"
    quit 1
  end
  if sense_step < -100
    echo "threshold bench: the sense level of probe $&probe was not measured"
    quit 1
  end
  if ml_low < -100
    echo "threshold bench: the match line of probe $&probe was not measured"
    quit 1
  end
  if held_low < -100
    echo "threshold bench: the stored bits of probe $&probe were not measured"
    quit 1
  end

  * stored ones forced in the operating point, still held as the probe's evaluate phase begins
  if held_high lt vhalf
    let forced_errors = forced_errors + 1
  end
  if held_low gt vhalf
    let forced_errors = forced_errors + 1
  end

  let vdd = v(vdd)
  let ml = v(ml)
  let match = v(match)
  let sense = v(xdrawn.x1.sense)
  set index = "$&probe"
  wrdata probe_$index vdd ml match sense

  if latched lt vhalf
    let hi = next
    let hi_probed = 1
    if next le lo
      let lo = 0.6
      let lo_probed = 0
    end
  else
    let lo = next
    let lo_probed = 1
    if next ge hi
      let hi = 1.53
      let hi_probed = 0
    end
  end

  if probe eq 0
    let droop = ml_before - ml_low
    let centre = droop + (sense_step - sense_az) / 0.70
    let window_lo = (centre - 3.5m) / droop * next
    let window_hi = (centre + 17.5m) / droop * next
    if window_lo gt lo
      let lo = window_lo
      let lo_probed = 0
    end
    if window_hi lt hi
      let hi = window_hi
      let hi_probed = 0
    end
  end
  let probe = probe + 1

  let next = (lo + hi) / 2
  if hi - lo lt 3.6m
    if lo_probed eq 0
      let next = lo
    else
      if hi_probed eq 0
        let next = hi
      else
        let searching = 0
      end
    end
  end
  if probe ge 16
    let searching = 0
  end
end
echo "forced_errors = $&forced_errors"
if forced_errors gt 0
  echo "threshold bench: a stored bit forced at the start did not hold"
  quit 1
end
.endc
.end
