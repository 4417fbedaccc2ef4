* bias_dc: pll_bias output current, power and power-down leakage

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibias pll_bias

* stand-in for the DAC reference diode, with an estimated wire load
vsense ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=10u l=0.52u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
cw_ibias ibias 0 10f

.control
* The output falls with temperature by design, so every temperature is stepped at this corner's
* process and supply.
foreach temperature -40 27 105
  option temp=$temperature
  alter vpd dc = 0
  op
  let ibias_ua = i(vsense)*1e6
  let power_uw = -i(vdd)*v(vdd)*1e6
  echo temp $temperature ibias_ua $&ibias_ua power_uw $&power_uw

  alter vpd dc = $&v(vdd)
  op
  let ibias_off_na = i(vsense)*1e9
  echo temp $temperature ibias_off_na $&ibias_off_na
end
.endc
.end
