* Prilok analog top: the six blocks joined, with estimated wire loads on the nets between them

.subckt prilok_analog vdd vss ref_in
+ band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_sel1 div_sel0 div_rst pd en filter_bypass
+ ref_clk fb_clk early early_b clk_out

* bias and oscillator
xbias vdd vss pd ibias pll_bias
xdco vdd vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2 pll_dco

* reference path and detector
xrefbuf vdd vss ref_in ref_clk pll_refbuf
xbbpd vdd vss ref_clk fb_clk early early_b pll_bbpd

* divider and output
xdiv vdd vss ph1 div_sel1 div_sel0 div_rst fb_clk pll_div
xoutbuf vdd vss ph0 clk_out pll_outbuf

* wire loads, about 0.1 fF/um of Metal2 over the estimated run
cw_ibias ibias vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_ref_clk ref_clk vss 20f
cw_fb_clk fb_clk vss 10f
cw_early early vss 10f
cw_early_b early_b vss 10f
cw_clk_out clk_out vss 10f
.ends prilok_analog
