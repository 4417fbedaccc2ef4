* Prilok DAC noise: bias, DAC and diode current noise at idco, gate-line filter in and bypassed

* supplies
vdco vdd_dco 0 dc {vdd} ac 1
vbias vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}
vss vss 0 0

* bias and DCO, ring stopped, idco held
* The holding source sits at idco's own operating point with the ring stopped at this code at tt
* (0.617 V), so it carries no DC current, and its noise is that of the bias, the DAC and the diode.
xbias vdd_bias vss pd ibias pll_bias
xdco vdd_dco vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2 pll_dco
vidco xdco.idco 0 dc 0.617
hsense sense 0 vidco 1

* wire loads, estimated as in the analog top
cw_ibias ibias vss 10f

* power-down, enable and bypass from kit cells
vpd_bias pd_bias_in 0 0
xpd_bias pd pd_bias_in vdd_logic vss sg13g2_buf_1
ven_ring en_in 0 0
xen_ring en en_in vdd_logic vss sg13g2_buf_1
vbypass bypass_in 0 0
xdrive_bypass filter_bypass bypass_in vdd_logic vss sg13g2_buf_1

* band 8, fine 256, near 800 MHz at tt
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
xdrive_b4 band4 code_low vdd_logic vss sg13g2_buf_1
xdrive_b3 band3 code_high vdd_logic vss sg13g2_buf_1
xdrive_b2 band2 code_low vdd_logic vss sg13g2_buf_1
xdrive_b1 band1 code_low vdd_logic vss sg13g2_buf_1
xdrive_b0 band0 code_low vdd_logic vss sg13g2_buf_1
xdrive_f8 fine8 code_high vdd_logic vss sg13g2_buf_1
xdrive_f7 fine7 code_low vdd_logic vss sg13g2_buf_1
xdrive_f6 fine6 code_low vdd_logic vss sg13g2_buf_1
xdrive_f5 fine5 code_low vdd_logic vss sg13g2_buf_1
xdrive_f4 fine4 code_low vdd_logic vss sg13g2_buf_1
xdrive_f3 fine3 code_low vdd_logic vss sg13g2_buf_1
xdrive_f2 fine2 code_low vdd_logic vss sg13g2_buf_1
xdrive_f1 fine1 code_low vdd_logic vss sg13g2_buf_1
xdrive_f0 fine0 code_low vdd_logic vss sg13g2_buf_1

.control
let vh = @vlogic[dc]

foreach bypass 0 1
  if $bypass = 1
    alter vbypass dc = $&vh
    set state = bypassed
  else
    set state = filtered
  end
  noise v(sense) vdco dec 1 1e5 1e6
  setplot noise1
  let at100k = onoise_spectrum[0]*1e12
  let at1m = onoise_spectrum[1]*1e12
  echo idco_noise_pa_100khz_$state = $&at100k
  echo idco_noise_pa_1mhz_$state = $&at1m
  destroy all
end
.endc
.end
