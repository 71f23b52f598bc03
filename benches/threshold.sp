* Buscam miss threshold: bisection of a bench step on one loaded match line after a full-miss cycle

.include $ROOT/spice/tcam_word.sp
.include $ROOT/spice/ml_slice.sp

.param vstep=1.2
.csparam vhalf={vdd/2}

* supply through 1 Ohm; the periphery rail is tied to it, the header is not under test here
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Rvddp vdd vddp 0.01

* eval and wen as the sequencer drives them: 2 kOhm, 150 ps edges
* cycle 0 writes the word, cycle 1 is a full miss, cycle 2 is the probe
Veval eval_src 0 pwl(0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0 15n 0 15.15n {vdd} 20n {vdd} 20.15n 0
+ 25n 0 25.15n {vdd} 30n {vdd} 30.15n 0)
Reval eval_src eval 2k
Vwen wen_src 0 pwl(0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0)
Rwen wen_src wen 2k
Vwlreq wl_req_src 0 pwl(0 {vdd} 10n {vdd} 10.15n 0)
Rwlreq wl_req_src wl_req 2k

* key 0 with every column cared in cycle 1 misses all 16 stored ones; masked in the probe
Vkey key_src 0 0
Rkey key_src key 2k
Vkcare kcare_src 0 pwl(0 0 10n 0 10.15n {vdd} 20n {vdd} 20.15n 0)
Rkcare kcare_src kcare 2k
Vawake awake_src 0 {vdd}
Rawake awake_src awake 2k

* bitlines write a stored 1 into every column
Vbl0 bl0_src 0 {vdd}
Rbl0 bl0_src bl0 50
Vbl0b bl0b_src 0 0
Rbl0b bl0b_src bl0b 50
Vbl1 bl1_src 0 0
Rbl1 bl1_src bl1 50
Vbl1b bl1b_src 0 {vdd}
Rbl1b bl1b_src bl1b 50

* phase lines, search-line drivers, word-line driver
Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen
Xsl0 key kcare sl_en sl0 slb0 vddp 0 sl_driver
Xsl1 key kcare sl_en sl1 slb1 vddp 0 sl_driver
Xsl2 key kcare sl_en sl2 slb2 vddp 0 sl_driver
Xsl3 key kcare sl_en sl3 slb3 vddp 0 sl_driver
Xsl4 key kcare sl_en sl4 slb4 vddp 0 sl_driver
Xsl5 key kcare sl_en sl5 slb5 vddp 0 sl_driver
Xsl6 key kcare sl_en sl6 slb6 vddp 0 sl_driver
Xsl7 key kcare sl_en sl7 slb7 vddp 0 sl_driver
Xsl8 key kcare sl_en sl8 slb8 vddp 0 sl_driver
Xsl9 key kcare sl_en sl9 slb9 vddp 0 sl_driver
Xsl10 key kcare sl_en sl10 slb10 vddp 0 sl_driver
Xsl11 key kcare sl_en sl11 slb11 vddp 0 sl_driver
Xsl12 key kcare sl_en sl12 slb12 vddp 0 sl_driver
Xsl13 key kcare sl_en sl13 slb13 vddp 0 sl_driver
Xsl14 key kcare sl_en sl14 slb14 vddp 0 sl_driver
Xsl15 key kcare sl_en sl15 slb15 vddp 0 sl_driver
Xwl wl_req wl_en wl vdd 0 wl_driver

* the word and its slice
Xword wl ml sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2
+ slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0b bl0b bl0b bl0b bl0b bl0b bl0b bl0b bl0b bl0b bl0b bl0b
+ bl0b bl0b bl0b bl0b bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1b bl1b bl1b
+ bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b bl1b vdd 0 tcam_word
Xslice ml az az_n kick pre_n lat lat_n awake match vddp vdd 0 ml_slice
Cmatch match 0 10f

* bench step: 20 fF from a source that falls by vstep at 27 ns, after the kick and the end of precharge at every corner
Vstep step_src 0 pwl(0 0 27n 0 27.1n {-vstep})
Cstep step_src ml 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(ml) v(match) v(xslice.x1.sense)

* end points first, then bisection on the step
let lo = 0.3
let hi = 2.6
let probe = 0
while probe lt 10
  let mid = (lo + hi) / 2
  if probe = 0
    let mid = hi
  end
  if probe = 1
    let mid = lo
  end
  alterparam vstep = $&mid
  reset
  tran 10p 32n
  meas tran latched find v(match) at=31n
  let vdd = v(vdd)
  let ml = v(ml)
  let match = v(match)
  let sense = v(xslice.x1.sense)
  set index = "$&probe"
  wrdata probe_$index vdd ml match sense
  if probe gt 1
    if latched lt vhalf
      let hi = mid
    else
      let lo = mid
    end
  end
  let probe = probe + 1
end
.endc
.end
