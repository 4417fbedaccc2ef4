* Prilok loop with a behavioural oscillator, divider and detector around the logic

.include loop_params.sp

* logic
alogic [early fb_d ref_d]
+ [band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  div_sel1 div_sel0 div_rst pd gear1_d gear0_d done_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=10p

* code to frequency, in MHz on node ctl
abits [band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [b4 b3 b2 b1 b0 f8 f7 f6 f5 f4 f3 f2 f1 f0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p
bctl ctl 0 v={dco_base_mhz + dco_band_mhz*(16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))
+ + dco_fine_mhz*(256*v(f8)+128*v(f7)+64*v(f6)+32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0))}
rctl ctl 0 1meg

* oscillator and reference
adco ctl dco_d dco_model
.model dco_model d_osc cntl_array=[1 2000] freq_array=[1e6 2000e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
vref ref_src 0 pulse(0 1 {ref_delay} 1p 1p {0.5e-6/ref_mhz - 1p} {1e-6/ref_mhz})
aref [ref_src] [ref_d] ref_bridge
.model ref_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* divide by 8, held low by div_rst, first rising edge on the eighth DCO edge after release
aone one one_model
.model one_model d_pullup
adiv0 one dco_d NULL div_rst q0 q0_b div_model
adiv1 one q0_b NULL div_rst q1 q1_b div_model
adiv2 one q1_b NULL div_rst q2 q2_b div_model
.model div_model d_tff clk_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=1p fall_delay=1p t_load=1f clk_load=1f set_load=1f reset_load=1f
astart one q2_b NULL div_rst started started_b start_model
.model start_model d_dff clk_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=1p fall_delay=1p data_load=1f clk_load=1f set_load=1f reset_load=1f
afb [started q2_b] fb_d fb_model
.model fb_model d_and rise_delay=10p fall_delay=10p input_load=1f

* detector, high when fb rose before ref
abbpd fb_d ref_d NULL NULL early early_b bbpd_model
.model bbpd_model d_dff clk_delay=20p set_delay=20p reset_delay=20p
+ rise_delay=1p fall_delay=1p data_load=1f clk_load=1f set_load=1f reset_load=1f

* nodes for the wave file
aview [ref_d fb_d dco_d gear1_d gear0_d done_d] [ref fb out gear1 gear0 done] view_bridge
.model view_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p
vanalog vdda 0 {vdd}
ranalog vdda 0 1k
bianalog ianalog 0 v=i(vanalog)

.options method=trap
.end
