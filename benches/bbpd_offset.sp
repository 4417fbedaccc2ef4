* bbpd_offset: detector offset, fb_clk from the divider on a ring-like clock

.param dly=0
.option method=trap

vsup vdd 0 {vdd}

* reference from a CMOS oscillator through 50 ohm
vref_src ref_src 0 pulse(0 {vdd} 0.23n 300p 300p 4.7n 10n)
rref_src ref_src ref_in 50
xrefbuf vdd 0 ref_in ref_clk pll_refbuf
cw_ref_clk ref_clk 0 20f

* ring node at about 800 MHz, swing and ramps as the starved ring's
vring ring_src 0 pwl(0 {0.19*vdd} {0.15n+dly} {0.19*vdd} {0.47n+dly} {0.85*vdd})
rring ring_src ring_node 100

* tap inverter as in the ring, into the divider and the ph1 wire
xtap_n ph1 ring_node 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtap_p ph1 ring_node vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cw_ph1 ph1 0 5f

* divider at 8, released one cycle before the counted edge
xtie_hi div_sel1 vdd 0 sg13g2_tiehi
xtie_lo div_sel0 vdd 0 sg13g2_tielo
vrst rst_src 0 pwl(0 {vdd} {0.02n+dly} {vdd} {0.07n+dly} 0)
xrst div_rst rst_src vdd 0 sg13g2_buf_1
xdiv vdd 0 ph1 div_sel1 div_sel0 div_rst fb_clk pll_div
cw_fb_clk fb_clk 0 10f
xload_fb fb_load fb_clk vdd 0 sg13g2_inv_1

* The divider starts in its cleared count with ph1 high, where its output nodes are dynamic, so
* the operating point is given them. The first ph1 fall, still in reset, settles the rest.
.ic v(xdiv.q0)={vdd} v(xdiv.q1)=0 v(xdiv.q2)={vdd} v(xdiv.q3)={vdd}

xbbpd vdd 0 ref_clk fb_clk early early_b pll_bbpd

* next stage: the logic's sampling flop on each output
cw_early early 0 10f
cw_early_b early_b 0 10f
xload_early q_early qn_early ref_clk early vdd vdd 0 sg13g2_dfrbp_1
xload_early_b q_early_b qn_early_b ref_clk early_b vdd vdd 0 sg13g2_dfrbp_1

.control
* vectors die with their plot at each tran, so the search state is kept in variables

* pin crossings at zero shift
tran 10p 0.9n
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf
meas tran t_ref when v(ref_clk)=$vhalf rise=1
meas tran t_fb when v(fb_clk)=$vhalf rise=1
let skew = t_fb - t_ref
set skew = $&skew
let t_ref_run = t_ref
set t_ref = $&t_ref_run

* The latch difference out_a - out_b grows as the fb_clk offset times a common gain until it
* nears 0.2 V, so at a fixed time it is linear in the fb_clk position near the flip. We take
* that time where the aligned run first splits by 0.1 V and search by secant on the difference,
* keeping a bracket from its sign.
let shift = -$skew
set shift = $&shift
alterparam dly = $shift
reset
tran 10p 1.2n
let dlatch = v(xbbpd.out_a) - v(xbbpd.out_b)
let split = (abs(dlatch) ge 0.1) * (time gt $t_ref)
let t_cand = time * split + (1 - split) * ($t_ref + 0.3e-9)
let t_obs = vecmin(t_cand)
set t_obs = $&t_obs
let t_stop = t_obs + 30e-12
set t_stop = $&t_stop
meas tran d_a find dlatch at=$t_obs
set d_a = $&d_a
set x_a = 0
set early_side = -12e-12
set late_side = 12e-12
if $d_a lt 0
  set early_side = 0
  set x_b = 2e-12
else
  set late_side = 0
  set x_b = -2e-12
end

set steps = 0
set done = 0
while $done = 0
  let shift = $x_b - $skew
  set shift = $&shift
  alterparam dly = $shift
  reset
  tran 10p $t_stop
  let dlatch = v(xbbpd.out_a) - v(xbbpd.out_b)
  meas tran d_b find dlatch at=$t_obs
  set d_b = $&d_b
  if $d_b lt 0
    set early_side = $x_b
  else
    set late_side = $x_b
  end

  * secant step, or the bracket's middle where the secant leaves the bracket
  let slope_den = $d_b - $d_a
  let x_c = ($early_side + $late_side) / 2
  if abs(slope_den) gt 1e-9
    let x_sec = $x_b - $d_b * ($x_b - $x_a) / slope_den
    if (x_sec gt $early_side) & (x_sec lt $late_side)
      let x_c = x_sec
    end
  end
  set x_c = $&x_c
  let close = abs($x_c - $x_b) lt 0.02e-12
  set x_a = $x_b
  set d_a = $d_b
  set x_b = $x_c
  let steps = $steps + 1
  set steps = $&steps
  if close
    set done = 1
  end
  if $steps ge 8
    set done = 1
  end
end

* the pin decision must flip within 0.1 ps of the root
let shift = $x_b - 0.1e-12 - $skew
set shift = $&shift
alterparam dly = $shift
reset
tran 10p 1.5n
let decision = v(early)[length(v(early)) - 1] gt $vhalf
set decision_early = $&decision
let shift = $x_b + 0.1e-12 - $skew
set shift = $&shift
alterparam dly = $shift
reset
tran 10p 1.5n
let decision = v(early)[length(v(early)) - 1] gt $vhalf
set decision_late = $&decision

* The latch keeps integrating its own mismatch after the observation time, so on some samples
* the pin flips a little away from the root. There the pin is bisected over 3 ps beyond it.
set found = 1
let offset = $x_b
set offset = $&offset
if $decision_early = 0 | $decision_late = 1
  set found = 0
  set far_seen = 0
  if $decision_early = 0 & $decision_late = 0
    let early_side = $x_b - 3e-12
    let late_side = $x_b - 0.1e-12
    set found = 1
  end
  if $decision_early = 1 & $decision_late = 1
    let early_side = $x_b + 0.1e-12
    let late_side = $x_b + 3e-12
    set found = 2
  end
  set early_side = $&early_side
  set late_side = $&late_side
  if $found gt 0
    repeat 5
      let mid = ($early_side + $late_side) / 2
      set mid = $&mid
      let shift = $mid - $skew
      set shift = $&shift
      alterparam dly = $shift
      reset
      tran 10p 1.5n
      let decision = v(early)[length(v(early)) - 1] gt $vhalf
      if decision
        set early_side = $mid
        if $found = 1
          set far_seen = 1
        end
      else
        set late_side = $mid
        if $found = 2
          set far_seen = 1
        end
      end
    end

    * the far end is checked once if no step reached it
    if $far_seen = 0
      if $found = 1
        let shift = $early_side - $skew
      else
        let shift = $late_side - $skew
      end
      set shift = $&shift
      alterparam dly = $shift
      reset
      tran 10p 1.5n
      let decision = v(early)[length(v(early)) - 1] gt $vhalf
      if $found = 1 & decision = 0
        set found = 0
      end
      if $found = 2 & decision = 1
        set found = 0
      end
    end
    let offset = ($early_side + $late_side) / 2
    set offset = $&offset
  end
end

* positive offset: fb_clk may come this late and still be called early
if $found gt 0
  let offset_ps = $offset * 1e12
  print offset_ps
else
  echo bbpd_offset: no pin flip within 3 ps of the latch root $x_b
end
.endc

.end
