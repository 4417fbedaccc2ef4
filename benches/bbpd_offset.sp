* bbpd_offset: detector offset, fb_clk from the divider on a ring-like clock

.option method=trap

vsup vdd 0 {vdd}

* reference from a CMOS oscillator through 50 ohm
vref_src ref_src 0 pulse(0 {vdd} 0.48n 300p 300p 4.7n 10n)
rref_src ref_src ref_in 50
xrefbuf vdd 0 ref_in ref_clk pll_refbuf
cw_ref_clk ref_clk 0 20f

* ring node at about 800 MHz, swing and ramps as the starved ring's
vring ring_src 0 pwl(0 {0.19*vdd} 0.15n {0.19*vdd} 0.47n {0.85*vdd})
rring ring_src ring_node 100

* tap inverter as in the ring, into the divider and the ph1 wire
xtap_n ph1 ring_node 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtap_p ph1 ring_node vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cw_ph1 ph1 0 5f

* divider at 8 with the logic's select and restart drive
xtie_hi div_sel1 vdd 0 sg13g2_tiehi
xtie_lo div_sel0 vdd 0 sg13g2_tielo
vrst rst_src 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xrst div_rst rst_src vdd 0 sg13g2_buf_1
xdiv vdd 0 ph1 div_sel1 div_sel0 div_rst fb_clk pll_div
cw_fb_clk fb_clk 0 10f
xload_fb fb_load fb_clk vdd 0 sg13g2_inv_1

* The divider starts in its cleared count with ph1 high, where its output nodes are dynamic, so
* the operating point is given them. div_rst ends 160 ps before the first ph1 fall, which is the
* counted edge.
.ic v(xdiv.q0)={vdd} v(xdiv.q1)=0 v(xdiv.q2)={vdd} v(xdiv.q3)={vdd}
* The divider's clock input is AC-coupled, and with ph1 still its first stage would rest at its
* trip point and leave ck undefined. Its gate starts as just after a rising ph1 edge instead, so
* ck is low and the falling edge is the one counted.
.ic v(xdiv.gate)={0.85*vdd}

* Without a starting guess every run's operating point needs gmin stepping, which costs a
* third of the run.
.nodeset v(div_rst)={vdd} v(early)=0 v(early_b)={vdd} v(fb_clk)=0 v(fb_load)={vdd} v(ph1)={vdd}
.nodeset v(q_early)=0 v(q_early_b)=0 v(qn_early)={vdd} v(qn_early_b)={vdd} v(ref_clk)=0
.nodeset v(xbbpd.ck_int)=0 v(xbbpd.ck_n)={vdd} v(xbbpd.diff_a)={0.87*vdd}
.nodeset v(xbbpd.diff_b)={0.87*vdd} v(xbbpd.fb_d)=0 v(xbbpd.fb_n)={vdd} v(xbbpd.hold_q)=0
.nodeset v(xbbpd.hold_qb)={vdd} v(xbbpd.hold_qd)={vdd} v(xbbpd.out_a)={vdd} v(xbbpd.out_b)={vdd}
.nodeset v(xbbpd.ref_d)=0 v(xbbpd.ref_n)={vdd} v(xbbpd.set_a)=0 v(xbbpd.set_an)={vdd}
.nodeset v(xbbpd.set_b)=0 v(xbbpd.set_bn)={vdd} v(xbbpd.sr_na)=0 v(xbbpd.sr_nb)={0.86*vdd}
.nodeset v(xbbpd.tail)={0.06*vdd} v(xdiv.ck)=0 v(xdiv.d0)=0 v(xdiv.d3)=0 v(xdiv.e0)={0.86*vdd}
.nodeset v(xdiv.e1)={0.04*vdd} v(xdiv.e2)={0.04*vdd} v(xdiv.e3)={0.86*vdd} v(xdiv.f0)={0.17*vdd}
.nodeset v(xdiv.f1)=0 v(xdiv.f2)=0 v(xdiv.f3)={0.18*vdd} v(xdiv.h0)={0.17*vdd} v(xdiv.h1)=0
.nodeset v(xdiv.h2)=0 v(xdiv.h3)={0.18*vdd} v(xdiv.nf1)={0.18*vdd} v(xdiv.nf2)={0.16*vdd}
.nodeset v(xdiv.nsb)={0.16*vdd} v(xdiv.nu)={0.72*vdd} v(xdiv.nv)={vdd} v(xdiv.o1)=0
.nodeset v(xdiv.o2)={vdd} v(xdiv.p0)={vdd} v(xdiv.p1)={0.23*vdd} v(xdiv.p2)={0.39*vdd}
.nodeset v(xdiv.p3)={vdd} v(xdiv.sel_none)=0 v(xdiv.tap2)=0 v(xdiv.tap3)=0 v(xdiv.x0)={vdd}
.nodeset v(xdiv.x1)=0 v(xdiv.x2)=0 v(xdiv.x3)={vdd} v(xdiv.xb0)=0 v(xdiv.xb1)={vdd}
.nodeset v(xdiv.xb2)={vdd} v(xdiv.xb3)=0 v(xdiv.y0)={vdd} v(xdiv.y1)={vdd} v(xdiv.y2)={vdd}
.nodeset v(xdiv.y3)={vdd} v(xload_early.clkneg)={vdd} v(xload_early.clkpos)=0
.nodeset v(xload_early.db)={vdd} v(xload_early.net1)={vdd} v(xload_early.net2)={vdd}
.nodeset v(xload_early.net3)={0.16*vdd} v(xload_early.net4)=0 v(xload_early.net5)=0
.nodeset v(xload_early.net6)={vdd} v(xload_early.net7)={vdd} v(xload_early.net8)=0
.nodeset v(xload_early.net9)={0.04*vdd} v(xload_early.net10)=0 v(xload_early.net11)=0
.nodeset v(xload_early.net12)=0 v(xload_early_b.clkneg)={vdd} v(xload_early_b.clkpos)=0
.nodeset v(xload_early_b.db)=0 v(xload_early_b.net1)={vdd} v(xload_early_b.net2)={vdd}
.nodeset v(xload_early_b.net3)={0.16*vdd} v(xload_early_b.net4)={vdd} v(xload_early_b.net5)=0
.nodeset v(xload_early_b.net6)=0 v(xload_early_b.net7)={0.96*vdd} v(xload_early_b.net8)=0
.nodeset v(xload_early_b.net9)=0 v(xload_early_b.net10)=0 v(xload_early_b.net11)=0
.nodeset v(xload_early_b.net12)=0 v(xrefbuf.nmid)={0.82*vdd} v(xrefbuf.pmid)={vdd}
.nodeset v(xrefbuf.sch_out)={vdd} v(xrefbuf.stage1)=0 v(xrefbuf.stage2)={vdd} v(xrst.net1)=0
.nodeset v(xtie_hi.net1)={0.05*vdd} v(xtie_hi.net2)={vdd} v(xtie_hi.net3)=0 v(xtie_lo.net1)={vdd}
.nodeset v(xtie_lo.net2)={0.98*vdd} v(xtie_lo.net3)=0

xbbpd vdd 0 ref_clk fb_clk early early_b pll_bbpd

* next stage: the logic's sampling flop on each output
cw_early early 0 10f
cw_early_b early_b 0 10f
xload_early q_early qn_early ref_clk early vdd vdd 0 sg13g2_dfrbp_1
xload_early_b q_early_b qn_early_b ref_clk early_b vdd vdd 0 sg13g2_dfrbp_1

.control
* vectors die with their plot at each tran, so the search state is kept in variables. The fb_clk
* side moves by rewriting its two sources, which keeps the circuit and its mismatch as parsed.

* Runs end on stop conditions as soon as their figure is in, and hold the same time points as
* the full runs up to there. The stops are on node voltages only, because a stop on time adds a
* breakpoint and moves the time points. A stop met on the last point of a run stops the next
* run at its first point instead, so a run cut that short is run again in full.

* levels
let level = @vsup[dc]
set v_high = $&level
let level = @vsup[dc] / 2
set vhalf = $&level
let level = 0.19 * @vsup[dc]
set v_ring_low = $&level
let level = 0.85 * @vsup[dc]
set v_ring_high = $&level
let level = 0.1 * @vsup[dc]
set v_rail_low = $&level
let level = 0.9 * @vsup[dc]
set v_rail_high = $&level
let level = 0.4 * @vsup[dc]
set v_split = $&level

* pin crossings at zero shift
stop when v(ref_clk) > $vhalf when v(fb_clk) > $vhalf
tran 10p 1.05n
delete all
meas tran t_ref when v(ref_clk)=$vhalf rise=1
meas tran t_fb when v(fb_clk)=$vhalf rise=1
let skew = t_fb - t_ref
set skew = $&skew
let t_ref_run = t_ref
set t_ref = $&t_ref_run

* The latch difference out_a - out_b grows as the fb_clk offset times a common gain until it
* nears 0.2 V, so at a fixed time it is linear in the fb_clk position near the flip. We take
* that time where the aligned run first splits by 0.1 V. That run stops once one output is
* below 0.4 vdd, a few steps after the split, and is run again in full if the split is not in
* its data.
let shift = 0 - $skew
let edge = 100e-12 + shift
set rst_start = $&edge
let edge = 150e-12 + shift
set rst_end = $&edge
let edge = 470e-12 + shift
set ring_end = $&edge
alter @vrst[pwl] = [ 0 $v_high $rst_start $v_high $rst_end 0 ]
alter @vring[pwl] = [ 0 $v_ring_low $rst_end $v_ring_low $ring_end $v_ring_high ]
stop when v(xbbpd.out_a) < $v_split
stop when v(xbbpd.out_b) < $v_split
tran 10p 1.3n
delete all
let dlatch = v(xbbpd.out_a) - v(xbbpd.out_b)
let split = (abs(dlatch) ge 0.1) * (time gt $t_ref)
let cut_short = time[length(time) - 1] lt 1.29e-9
if (vecmax(split) = 0) & cut_short
  tran 10p 1.3n
  let dlatch = v(xbbpd.out_a) - v(xbbpd.out_b)
  let split = (abs(dlatch) ge 0.1) * (time gt $t_ref)
end
let t_cand = time * split + (1 - split) * ($t_ref + 0.3e-9)
let t_obs = vecmin(t_cand)
set t_obs = $&t_obs
let t_stop = t_obs + 30e-12
set t_stop = $&t_stop
meas tran d_a find dlatch at=$t_obs
set d_a = $&d_a

* ngspice takes its first step from the smaller of the print step and a hundredth of the stop
* time. Trials that run on to the pin decision pass t_stop / 100 as the print step and 10 ps as
* the largest step, so that they start as a run to t_stop and match it to the last digit.
let first_step = t_stop / 100
if first_step gt 10e-12
  let first_step = 10e-12
end
set first_step = $&first_step

* Secant on the difference, keeping a bracket from its sign. From the second trial on, the
* trials lie near the root and run on to the pin decision, which can then stand in for a pin
* check below. A pin run ends once the latch outputs and the pin have settled to the rails on
* one side, and runs its full 1.75 ns otherwise.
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
set called_early = -1e-9
set called_late = 1e-9
set steps = 0
set done = 0
while $done = 0
  let shift = $x_b - $skew
  let edge = 100e-12 + shift
  set rst_start = $&edge
  let edge = 150e-12 + shift
  set rst_end = $&edge
  let edge = 470e-12 + shift
  set ring_end = $&edge
  alter @vrst[pwl] = [ 0 $v_high $rst_start $v_high $rst_end 0 ]
  alter @vring[pwl] = [ 0 $v_ring_low $rst_end $v_ring_low $ring_end $v_ring_high ]
  if $steps = 0
    tran 10p $t_stop
    if length(time) lt 3
      tran 10p $t_stop
    end
  else
    stop when v(early) > $v_rail_high when v(xbbpd.out_a) < $v_rail_low when v(xbbpd.out_b) > $v_rail_high
    stop when v(early) < $v_rail_low when v(xbbpd.hold_q) < $v_rail_low when v(xbbpd.out_b) < $v_rail_low when v(xbbpd.out_a) > $v_rail_high
    tran $first_step 1.75n 0 10p
    delete all
    if time[length(time) - 1] lt $t_obs
      tran $first_step 1.75n 0 10p
    end
    let decision = v(early)[length(v(early)) - 1] gt $vhalf
    if decision
      if $x_b gt $called_early
        set called_early = $x_b
      end
    else
      if $x_b lt $called_late
        set called_late = $x_b
      end
    end
  end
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

* The shifts are referred to the pins through the zero-shift run, but the divider's clock input
* starts from its .ic and relaxes, so fb_clk leaves the divider a little later the later its
* edge comes. The last trial, next to the root, gives that drift at the pins.
meas tran t_fb_root when v(fb_clk)=$vhalf rise=1
let drift = t_fb_root - $t_ref - $x_a
set pin_drift = $&drift

* The pin decision must flip within 0.2 ps of the root. Since the pin flips once, a trial called
* early at or above root - 0.2 ps settles that end of the window, and one called late at or below
* root + 0.2 ps the other. An end that no trial settles is run.
let edge = $x_b - 0.2e-12
set low_end = $&edge
let edge = $x_b + 0.2e-12
set high_end = $&edge
set decision_early = -1
set decision_late = -1
if $called_early lt $called_late
  if $called_early ge $low_end
    set decision_early = 1
  end
  if $called_late le $low_end
    set decision_early = 0
  end
  if $called_late le $high_end
    set decision_late = 0
  end
  if $called_early ge $high_end
    set decision_late = 1
  end
end

* On some samples the pin flips up to a few tenths of a picosecond away from the latch root.
* There the pin is bisected over 1.5 ps beyond the failed end of the window.
* stages: 1 and 2 run the early and late ends of the window, 3 a bisection step, 4 the far end
* of the bisection, 5 judges the window without a run, 0 ends
set found = 1
set offset = $x_b
set stage = 5
while $stage gt 0
  if $stage lt 5
    let shift = $x_run - $skew
    let edge = 100e-12 + shift
    set rst_start = $&edge
    let edge = 150e-12 + shift
    set rst_end = $&edge
    let edge = 470e-12 + shift
    set ring_end = $&edge
    alter @vrst[pwl] = [ 0 $v_high $rst_start $v_high $rst_end 0 ]
    alter @vring[pwl] = [ 0 $v_ring_low $rst_end $v_ring_low $ring_end $v_ring_high ]
    stop when v(early) > $v_rail_high when v(xbbpd.out_a) < $v_rail_low when v(xbbpd.out_b) > $v_rail_high
    stop when v(early) < $v_rail_low when v(xbbpd.hold_q) < $v_rail_low when v(xbbpd.out_b) < $v_rail_low when v(xbbpd.out_a) > $v_rail_high
    tran 10p 1.75n
    delete all
    if length(time) lt 3
      tran 10p 1.75n
    end
    let decision = v(early)[length(v(early)) - 1] gt $vhalf
    set decision = $&decision
  end
  set next = 0
  if $stage = 1
    set decision_early = $decision
    set next = 5
  end
  if $stage = 2
    set decision_late = $decision
    set next = 5
  end
  if $stage = 5
    set next = 5
  end

  * bisection
  if $stage = 3
    if $decision = 1
      set early_side = $x_run
      if $found = 1
        set far_seen = 1
      end
    else
      set late_side = $x_run
      if $found = 2
        set far_seen = 1
      end
    end
    let bisect_steps = $bisect_steps + 1
    set bisect_steps = $&bisect_steps
    let mid = ($early_side + $late_side) / 2
    set x_run = $&mid
    set next = 3
    if $bisect_steps ge 4
      set next = 0
      if $far_seen = 0
        set next = 4
        if $found = 1
          set x_run = $early_side
        else
          set x_run = $late_side
        end
      end
    end
  end

  * far end, run once if no step reached it
  if $stage = 4
    if $found = 1 & $decision = 0
      set found = 0
    end
    if $found = 2 & $decision = 1
      set found = 0
    end
  end
  if ($stage = 3 | $stage = 4) & ($next = 0)
    let offset = ($early_side + $late_side) / 2
    set offset = $&offset
  end

  * judge the window
  if $next = 5
    if $decision_early lt 0
      set x_run = $low_end
      set next = 1
    else
      if $decision_late lt 0
        set x_run = $high_end
        set next = 2
      else
        set next = 0
        if $decision_early = 0 | $decision_late = 1
          set found = 0
          set far_seen = 0
          set bisect_steps = 0
          if $decision_early = 0 & $decision_late = 0
            let edge = $x_b - 1.7e-12
            set early_side = $&edge
            set late_side = $low_end
            set found = 1
          end
          if $decision_early = 1 & $decision_late = 1
            set early_side = $high_end
            let edge = $x_b + 1.7e-12
            set late_side = $&edge
            set found = 2
          end
          if $found gt 0
            let mid = ($early_side + $late_side) / 2
            set x_run = $&mid
            set next = 3
          end
        end
      end
    end
  end
  set stage = $next
end

* positive offset: fb_clk may come this late and still be called early
if $found gt 0
  let offset_ps = ($offset + $pin_drift) * 1e12
  print offset_ps
else
  echo bbpd_offset: no pin flip within 1.7 ps of the latch root $x_b
end
.endc

.end
