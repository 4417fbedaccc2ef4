* div_count: clocks per fb_clk period at ratio 8, every band at fine 256 and the 600, 700 and 800 MHz codes

vsupply vdd 0 {vdd}
vss vss 0 0

.include $ROOT/spice/prilok_analog.sp

* code lines through kit inverters, so the sources hold the inverted levels
vb4 band4_n 0 {vdd}
vb3 band3_n 0 {vdd}
vb2 band2_n 0 {vdd}
vb1 band1_n 0 {vdd}
vb0 band0_n 0 {vdd}
vf8 fine8_n 0 0
vf7 fine7_n 0 {vdd}
vf6 fine6_n 0 {vdd}
vf5 fine5_n 0 {vdd}
vf4 fine4_n 0 {vdd}
vf3 fine3_n 0 {vdd}
vf2 fine2_n 0 {vdd}
vf1 fine1_n 0 {vdd}
vf0 fine0_n 0 {vdd}
xdrv_b4 band4 band4_n vdd vss sg13g2_inv_1
xdrv_b3 band3 band3_n vdd vss sg13g2_inv_1
xdrv_b2 band2 band2_n vdd vss sg13g2_inv_1
xdrv_b1 band1 band1_n vdd vss sg13g2_inv_1
xdrv_b0 band0 band0_n vdd vss sg13g2_inv_1
xdrv_f8 fine8 fine8_n vdd vss sg13g2_inv_1
xdrv_f7 fine7 fine7_n vdd vss sg13g2_inv_1
xdrv_f6 fine6 fine6_n vdd vss sg13g2_inv_1
xdrv_f5 fine5 fine5_n vdd vss sg13g2_inv_1
xdrv_f4 fine4 fine4_n vdd vss sg13g2_inv_1
xdrv_f3 fine3 fine3_n vdd vss sg13g2_inv_1
xdrv_f2 fine2 fine2_n vdd vss sg13g2_inv_1
xdrv_f1 fine1 fine1_n vdd vss sg13g2_inv_1
xdrv_f0 fine0 fine0_n vdd vss sg13g2_inv_1

* ratio 8, bias on and filter bypassed, as in the band search
xsel1 div_sel1 vdd vss sg13g2_tiehi
xsel0 div_sel0 vdd vss sg13g2_tielo
vpd pd_n 0 {vdd}
xdrv_pd pd pd_n vdd vss sg13g2_inv_1
vbypass bypass_n 0 0
xdrv_bypass filter_bypass bypass_n vdd vss sg13g2_inv_1

* ring started at once, divider held for the first cycles
vrun run_n 0 pwl(0 {vdd} 100p {vdd} 150p 0)
xdrv_en en run_n vdd vss sg13g2_inv_1
vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})
xdrv_rst div_rst rst_n vdd vss sg13g2_inv_1

* reference held low through 50 ohm
vref ref_src 0 0
rref ref_src ref_in 50

xanalog vdd vss ref_in band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_sel1 div_sel0 div_rst pd en filter_bypass
+ ref_clk fb_clk early early_b clk_out prilok_analog

* next stages: the PHY load, the logic's feedback counter and its sampling flops
cload clk_out vss 100f
xload_fb fb_load fb_clk vdd vss sg13g2_inv_1
xload_early early_load early vdd vss sg13g2_inv_1
xload_early_b early_b_load early_b vdd vss sg13g2_inv_1

* starting guess for the DCO, from band 16 at fine 256 at tt as in dco_tune
.nodeset v(xanalog.ibias)=0.458 v(xanalog.xdco.gline)=0.458 v(xanalog.xdco.fgate)=0.626
+ v(xanalog.xdco.idco)=0.782 v(xanalog.xdco.vbn)=0.309 v(xanalog.xdco.pv)=0.626
+ v(xanalog.xdco.sv)=0.315 v(xanalog.xdco.db)=0.633 v(xanalog.xdco.fsum)=0.384
+ v(xanalog.xdco.sum)=0.855 v(xanalog.xdco.dump)=0.855 v(xanalog.xdco.sumgate)=0.406
+ v(xanalog.xdco.dumpgate)=0.424 v(xanalog.xdco.n0)=1.04 v(xanalog.xdco.n1)=0.315
+ v(xanalog.xdco.n2)=0.626 v(xanalog.ph0)=0.315 v(xanalog.ph1)=0.626 v(xanalog.ph2)=0.315

* detector in precharge and the divider in its cleared count, as in bbpd_offset
.nodeset v(xanalog.xbbpd.ck_int)=0 v(xanalog.xbbpd.ck_n)={vdd} v(xanalog.xbbpd.diff_a)={0.87*vdd}
+ v(xanalog.xbbpd.diff_b)={0.87*vdd} v(xanalog.xbbpd.fb_d)=0 v(xanalog.xbbpd.fb_n)={vdd}
+ v(xanalog.xbbpd.hold_q)=0 v(xanalog.xbbpd.hold_qb)={vdd} v(xanalog.xbbpd.hold_qd)={vdd}
+ v(xanalog.xbbpd.out_a)={vdd} v(xanalog.xbbpd.out_b)={vdd} v(xanalog.xbbpd.ref_d)=0
+ v(xanalog.xbbpd.ref_n)={vdd} v(xanalog.xbbpd.set_a)=0 v(xanalog.xbbpd.set_an)={vdd}
+ v(xanalog.xbbpd.set_b)=0 v(xanalog.xbbpd.set_bn)={vdd} v(xanalog.xbbpd.sr_na)=0
+ v(xanalog.xbbpd.sr_nb)={0.86*vdd} v(xanalog.xbbpd.tail)={0.06*vdd} v(early)=0 v(early_b)={vdd}
.ic v(xanalog.xdiv.q0)={vdd} v(xanalog.xdiv.q1)=0 v(xanalog.xdiv.q2)={vdd} v(xanalog.xdiv.q3)={vdd}

.options method=trap

.control
set noaskquit
let vh = @vsupply[dc]
let half = vh/2
let low = 0.3*vh
let high = 0.7*vh
let max_edges = 24

compose targets values 600 700 800
let n_codes = 35
let code_band = vector(35)*0
let code_fine = vector(35)*0+256
let i = 0
while i < 32
  let code_band[$&i] = i
  let i = i + 1
end
let f_code = vector(35)*0
let count_a = vector(35)*0
let swing_low = vector(35)*0
let swing_high = vector(35)*0
let failed = 0

* ring start
* The stop time only bounds a run whose ring has stopped. The time step is left to the error
* control above 50 ps, which read the same periods and swings at band 0 as 20 ps steps.
save v(clk_out) v(fb_clk) v(xanalog.ph1)
stop when time > 2.2n
tran 20p 20u 0 50p
delete all
let period_guess = 5n

let c = 0
while c < n_codes

  * 600, 700 and 800 MHz codes, once every band is read
  * Each takes the band nearest its target at fine 256, and the fine code from the local band
  * step, the fine range being three band steps over 512 codes.
  if c = 32
    let k = 0
    while k < 3
      let target = targets[$&k]
      let best = 1
      let i = 1
      while i < 31
        if abs(f_code[$&i] - target) < abs(f_code[$&best] - target)
          let best = i
        end
        let i = i + 1
      end
      let up = best + 1
      let down = best - 1
      let step = (f_code[$&up] - f_code[$&down])/2
      let fine = 256 + floor((target - f_code[$&best])/step*512/3 + 0.5)
      if fine < 0
        let fine = 0
      end
      if fine > 511
        let fine = 511
      end
      let slot = k + 32
      let code_band[$&slot] = best
      let code_fine[$&slot] = fine
      let k = k + 1
    end
  end

  * code c
  let b = code_band[$&c]
  let f = code_fine[$&c]
  let level = (1 - floor(b/16))*vh
  alter vb4 dc = $&level
  let level = (1 - floor(b/8) + 2*floor(b/16))*vh
  alter vb3 dc = $&level
  let level = (1 - floor(b/4) + 2*floor(b/8))*vh
  alter vb2 dc = $&level
  let level = (1 - floor(b/2) + 2*floor(b/4))*vh
  alter vb1 dc = $&level
  let level = (1 - b + 2*floor(b/2))*vh
  alter vb0 dc = $&level
  let level = (1 - floor(f/256))*vh
  alter vf8 dc = $&level
  let level = (1 - floor(f/128) + 2*floor(f/256))*vh
  alter vf7 dc = $&level
  let level = (1 - floor(f/64) + 2*floor(f/128))*vh
  alter vf6 dc = $&level
  let level = (1 - floor(f/32) + 2*floor(f/64))*vh
  alter vf5 dc = $&level
  let level = (1 - floor(f/16) + 2*floor(f/32))*vh
  alter vf4 dc = $&level
  let level = (1 - floor(f/8) + 2*floor(f/16))*vh
  alter vf3 dc = $&level
  let level = (1 - floor(f/4) + 2*floor(f/8))*vh
  alter vf2 dc = $&level
  let level = (1 - floor(f/2) + 2*floor(f/4))*vh
  alter vf1 dc = $&level
  let level = (1 - f + 2*floor(f/2))*vh
  alter vf0 dc = $&level

  * clk_out rising edges from the change
  * Each pass stops at a rising edge of clk_out and samples fb_clk there. The code changes at
  * the sample that first sees fb_clk high, so the period that follows is the settling one, as
  * in the band search, and the next period is counted in clk_out edges. A period with no fb_clk
  * rise within max_edges clocks counts as 0, and a ring that gives no clk_out edge within 20 of
  * its last periods stops the run with an error.
  let rises = 0
  let edges = 0
  let fb_before = 1
  let t_start = time[length(time) - 1]
  while rises < 2 & edges < max_edges
    let t_guard = time[length(time) - 1] + 20*period_guess
    stop when v(clk_out) < $&low
    stop when time > $&t_guard
    resume
    delete all
    let t_guard = time[length(time) - 1] + 20*period_guess
    stop when v(clk_out) > $&high
    stop when time > $&t_guard
    resume
    delete all
    let now = time[length(time) - 1]
    if now >= t_guard
      echo "Error: clk_out stopped at band $&b fine $&f"
      let failed = 1
      break
    end
    let edges = edges + 1
    let fb_level = v(fb_clk)[length(time) - 1]
    let fb_now = 0
    if fb_level > half
      let fb_now = 1
    end
    if fb_now = 1 & fb_before = 0
      let rises = rises + 1
      if rises = 1
        let t_start = now
        let edges = 0
      end
    end
    let fb_before = fb_now
  end
  if failed = 1
    break
  end
  if rises = 2
    let count_a[$&c] = edges
  end
  let t_end = time[length(time) - 1]

  * clock frequency and ph1's swing over the counted period
  * The samples lie just after their edges' mid-rail crossings, so the crossings between the
  * first and the last sample span edges - 1 periods.
  meas tran t_clk1 when v(clk_out)=$&half rise=1 td=$&t_start
  meas tran t_clk_last when v(clk_out)=$&half rise=last
  let period = (t_clk_last - t_clk1)/(edges - 1)
  let f_code[$&c] = 1e-6/period
  meas tran ph1_low min v(xanalog.ph1) from=$&t_start to=$&t_end
  meas tran ph1_high max v(xanalog.ph1) from=$&t_start to=$&t_end
  let swing_low[$&c] = ph1_low
  let swing_high[$&c] = ph1_high
  let period_guess = period
  let a = count_a[$&c]
  let fc = f_code[$&c]
  echo "code $&c: band $&b fine $&f at $&fc MHz, ph1 $&ph1_low to $&ph1_high V, $&a clocks"
  let c = c + 1
end

* figures
if failed = 0
  let c = 0
  while c < n_codes
    let a = count_a[$&c]
    echo "clocks_per_period = $&a"
    let c = c + 1
  end
  let swing = vecmin(swing_high - swing_low)
  echo "ph1_swing_min_v = $&swing"
end
.endc

.end
