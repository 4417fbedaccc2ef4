* clock_duty: duty cycle of clk_out at the 100 fF PHY clock load, lowest, middle and highest band at fine 256


.param b4=0 b3=0 b2=0 b1=0 b0=0
.param tstop=60n

vdd vdd 0 {vdd}
vss vss 0 0

* band code through kit buffers
vb4 b4_in 0 {b4*vdd}
vb3 b3_in 0 {b3*vdd}
vb2 b2_in 0 {b2*vdd}
vb1 b1_in 0 {b1*vdd}
vb0 b0_in 0 {b0*vdd}
xdrv_b4 band4 b4_in vdd vss sg13g2_buf_1
xdrv_b3 band3 b3_in vdd vss sg13g2_buf_1
xdrv_b2 band2 b2_in vdd vss sg13g2_buf_1
xdrv_b1 band1 b1_in vdd vss sg13g2_buf_1
xdrv_b0 band0 b0_in vdd vss sg13g2_buf_1

* fine code 256
vhi code_hi 0 {vdd}
vlo code_lo 0 0
xdrv_f8 fine8 code_hi vdd vss sg13g2_buf_1
xdrv_f7 fine7 code_lo vdd vss sg13g2_buf_1
xdrv_f6 fine6 code_lo vdd vss sg13g2_buf_1
xdrv_f5 fine5 code_lo vdd vss sg13g2_buf_1
xdrv_f4 fine4 code_lo vdd vss sg13g2_buf_1
xdrv_f3 fine3 code_lo vdd vss sg13g2_buf_1
xdrv_f2 fine2 code_lo vdd vss sg13g2_buf_1
xdrv_f1 fine1 code_lo vdd vss sg13g2_buf_1
xdrv_f0 fine0 code_lo vdd vss sg13g2_buf_1
xdrv_bypass filter_bypass code_lo vdd vss sg13g2_buf_1

* bias on from the start, ring released at 0.5 ns by the inverted power-down
xdrv_pd pd code_lo vdd vss sg13g2_buf_1
vpd_ring pd_ring_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xdrv_en en pd_ring_in vdd vss sg13g2_inv_1

* blocks
xbias vdd vss pd ibias pll_bias
xdac vdd vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass idco pll_dac
xring vdd vss idco en ph0 ph1 ph2 pll_ring
xoutbuf vdd vss ph0 clk_out pll_outbuf

* divider on ph1, held in reset at 8 so that ph1 carries its real load
xdrv_sel1 div_sel1 code_hi vdd vss sg13g2_buf_1
xdrv_sel0 div_sel0 code_lo vdd vss sg13g2_buf_1
xdrv_rst div_rst code_hi vdd vss sg13g2_buf_1
xdiv vdd vss ph1 div_sel1 div_sel0 div_rst fb_clk pll_div

* The output buffer's coupling settles with an 8 ns time constant. We start its gate near
* the running bias (ph0 sits low while the ring is held), which saves about 20 ns a band.
.ic v(xoutbuf.gate)=0

* estimated wire loads, as on the analog top
cw_ibias ibias vss 10f
cw_idco idco vss 15f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_fb_clk fb_clk vss 10f
cw_clk_out clk_out vss 10f

* PHY clock load
cload clk_out vss 100f

.options method=trap

.control
set noaskquit

* one whole period after 24 ns, with a longer run at band 0 where the period can pass 4 ns
foreach band 0 16 31
  set stop = 30n
  if $band = 0
    set stop = 34n
    alterparam b4=0
    alterparam b3=0
    alterparam b2=0
    alterparam b1=0
    alterparam b0=0
  end
  if $band = 16
    alterparam b4=1
  end
  if $band = 31
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset
  tran 10p $stop
  let half = v(vdd)[0] / 2
  meas tran period_start when v(clk_out)=$&half rise=1 from=24n
  meas tran period_end when v(clk_out)=$&half rise=2 from=24n
  meas tran high_end when v(clk_out)=$&half fall=1 from=period_start
  let duty_pct = 100 * (high_end - period_start) / (period_end - period_start)
  echo "band $band"
  print duty_pct
  destroy all
end
.endc

.end
