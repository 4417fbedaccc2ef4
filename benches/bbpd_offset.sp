* bbpd_offset: detector offset against the reference edge


.param dly=0
.option method=trap

vsup vdd 0 {vdd}

* reference from a CMOS oscillator through 50 ohm
vref_src ref_src 0 pulse(0 {vdd} 200p 300p 300p 4.7n 10n)
rref_src ref_src ref_in 50
xrefbuf vdd 0 ref_in ref_clk pll_refbuf
cw_ref_clk ref_clk 0 20f

* feedback clock from a kit buffer, about 25 mV/ps at mid-rail on the detector pin
vfb_src fb_src 0 pulse(0 {vdd} {480p+dly} 40p 40p 4.9n 10n)
rfb_src fb_src fb_pre 50
xfbdrv fb_clk fb_pre vdd 0 sg13g2_buf_8
cw_fb_clk fb_clk 0 10f

xbbpd vdd 0 ref_clk fb_clk early early_b pll_bbpd

* next stage: the logic's sampling flop on each output
cw_early early 0 10f
cw_early_b early_b 0 10f
xload_early q_early qn_early ref_clk early vdd vdd 0 sg13g2_dfrbp_1
xload_early_b q_early_b qn_early_b ref_clk early_b vdd vdd 0 sg13g2_dfrbp_1

.control
* vectors die with their plot at each tran, so the search state is kept in variables

* centre the search where the two crossings line up, since the buffer delays move with the corner
tran 10p 2n
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf
meas tran t_ref when v(ref_clk)=$vhalf rise=1
meas tran t_fb when v(fb_clk)=$vhalf rise=1
let early_side = t_ref - t_fb - 40e-12
let late_side = t_ref - t_fb + 40e-12
set early_side = $&early_side
set late_side = $&late_side

* Each decision is read at 2 ns, about 1.4 ns after the ref_clk edge. The logic samples early at
* the next reference edge, and at slow the detector output takes over 0.5 ns to settle, so an
* earlier read would count that delay as offset.

* early must be high with fb_clk well ahead and low with it well behind
alterparam dly = $early_side
reset
tran 10p 2n
let decision = v(early)[length(v(early)) - 1] gt $vhalf
set early_at_lo = $&decision
alterparam dly = $late_side
reset
tran 10p 2n
let decision = v(early)[length(v(early)) - 1] gt $vhalf
set early_at_hi = $&decision

if $early_at_lo = 1 & $early_at_hi = 0
  repeat 10
    let mid = ($early_side + $late_side) / 2
    set mid = $&mid
    alterparam dly = $mid
    reset
    tran 10p 2n
    let decision = v(early)[length(v(early)) - 1] gt $vhalf
    if decision = 1
      set early_side = $mid
    else
      set late_side = $mid
    end
  end

  * offset is the fb_clk crossing minus the ref_clk crossing at the detector pins where early
  * flips, so a positive offset means fb_clk may still come late and be called early
  let mid = ($early_side + $late_side) / 2
  set mid = $&mid
  alterparam dly = $mid
  reset
  tran 10p 2n
  meas tran t_ref when v(ref_clk)=$vhalf rise=1
  meas tran t_fb when v(fb_clk)=$vhalf rise=1
  let offset_ps = (t_fb - t_ref) * 1e12
  print offset_ps
else
  echo bbpd_offset: no flip within 40 ps of aligned edges
end
.endc

.end
