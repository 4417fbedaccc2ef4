* bbpd_offset: detector offset, fb_clk from the divider on a ring-like clock

.param dly=0
.option method=trap

vsup vdd 0 {vdd}

* reference from a CMOS oscillator through 50 ohm
vref_src ref_src 0 pulse(0 {vdd} 0.38n 300p 300p 4.7n 10n)
rref_src ref_src ref_in 50
xrefbuf vdd 0 ref_in ref_clk pll_refbuf
cw_ref_clk ref_clk 0 20f

* ring node at about 800 MHz, swing and ramps as the starved ring's
vring ring_src 0 pwl(0 {0.19*vdd} {0.3n+dly} {0.19*vdd} {0.62n+dly} {0.85*vdd})
rring ring_src ring_node 100

* tap inverter as in the ring, into the divider and the ph1 wire
xtap_n ph1 ring_node 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtap_p ph1 ring_node vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cw_ph1 ph1 0 5f

* divider at 8, released one cycle before the counted edge
xtie_hi div_sel1 vdd 0 sg13g2_tiehi
xtie_lo div_sel0 vdd 0 sg13g2_tielo
vrst rst_src 0 pwl(0 {vdd} {0.1n+dly} {vdd} {0.15n+dly} 0)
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

* first run at zero shift: the pin crossings, and a first decision
tran 10p 2n
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf
meas tran t_ref when v(ref_clk)=$vhalf rise=1
meas tran t_fb when v(fb_clk)=$vhalf rise=1
let skew = t_fb - t_ref
set skew = $&skew
let decision = v(early)[length(v(early)) - 1] gt $vhalf
set decision = $&decision
print skew decision

* bracket in fb_clk minus ref_clk at the detector pins
set early_side = -20e-12
set late_side = 20e-12
set early_seen = 0
set late_seen = 0
let inside = ($skew gt $early_side) & ($skew lt $late_side)
if inside
  if $decision = 1
    set early_side = $skew
    set early_seen = 1
  else
    set late_side = $skew
    set late_seen = 1
  end
end

repeat 7
  let mid = ($early_side + $late_side) / 2
  set mid = $&mid
  let shift = $mid - $skew
  set shift = $&shift
  alterparam dly = $shift
  reset
  tran 10p 2n
  let decision = v(early)[length(v(early)) - 1] gt $vhalf
  if decision
    set early_side = $mid
    set early_seen = 1
  else
    set late_side = $mid
    set late_seen = 1
  end
  echo step $mid $early_side $late_side
end
let offset_ps = ($early_side + $late_side) / 2 * 1e12
print offset_ps
rusage time
.endc

.end
